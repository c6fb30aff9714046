#!/usr/bin/env python3
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))
import report_section  # noqa: E402
from egmull import cdl, char  # noqa: E402

BENCH = REPO / "benches" / "sizing_buf_2.sp"
RUN_DIR = REPO / "build" / "run" / "sizing_buf_2"
REPORT = REPO / "reports" / "sizing.md"
HEADING = "## egmull__inv_2, egmull__buf_2 and egmull__tie_1"
BUF_2 = REPO / "cells" / "egmull__buf_2" / "egmull__buf_2.cdl"
CELLS = {name: REPO / "cells" / f"egmull__{name}" / f"egmull__{name}.cdl" for name in ("inv_1", "inv_2", "tie_1")}

CIN_RESOLUTION = 0.001    # egmull__inv_1's own devices as a first stage measure within 0.04 % of inv_1
DRIVE_TOLERANCE = 0.001
TIE_SHARE = 0.1           # an output stays within 10 % of its rail
SWEEP_VDD = 0.5
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
WORKERS = 2

# TIMING
# (tdel, tpw, tper) of the input pulse, and the times at which the input
# charge is read: before the rise, at the start of the fall, and at the end.
TIMING = {
    0.5: dict(tdel="50n", tpw="1u", tper="2u", before="25n", turn="1.0501u", tstop="2u"),
    1.8: dict(tdel="2n", tpw="20n", tper="45n", before="1n", turn="22.1n", tstop="45n"),
}
PLAIN_TMAX = {0.5: "0.2n", 1.8: "2p"}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    nfingers: int
    pfingers: int
    wn: float
    wp: float

    def label(self):
        return f"{self.nfingers} x {self.wn:.2f} / {self.pfingers} x {self.wp:.2f}"


@dataclass(frozen=True)
class Edges:
    tplh: float               # A rise to Y rise
    tphl: float               # A fall to Y fall
    cin_rise: float           # F
    cin_fall: float

    @property
    def mean(self):
        return (self.tplh + self.tphl) / 2


# BENCH
def bench_lists(text):
    """The supplies, pfet and nfet finger widths and copies the bench sweeps."""
    lists = {}
    for name in ("vdd", "wp", "wn", "copy"):
        found = re.findall(rf"^\s*foreach {name} (.+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SizingError(f"{BENCH.name}: expected one 'foreach {name}' line, found {len(found)}")
        lists[name] = found[0].split()
    try:
        lists["vdd"] = [float(v) for v in lists["vdd"]]
        lists["wp"] = [float(v) for v in lists["wp"]]
        lists["wn"] = [float(v) for v in lists["wn"]]
    except ValueError as e:
        raise SizingError(f"{BENCH.name}: a swept value is not a number ({e})")
    for copy in lists["copy"]:
        fingers(copy)
    return lists


def fingers(copy):
    m = re.fullmatch(r"n([12])p([1-4])", copy)
    if not m:
        raise SizingError(f"copy '{copy}' does not name its fingers as nNpP")
    return int(m.group(1)), int(m.group(2))


# SWEEP LOG
LINE = re.compile(r"^SIZING vdd=(\S+) copy=(\S+) wn=(\S+) wp=(\S+) tplh=(\S*) tphl=(\S*) q0=(\S*) q1=(\S*) q2=(\S*)\s*$")
FIELDS = ("tplh", "tphl", "q0", "q1", "q2")


def charges(values, vdd, what):
    """Input capacitance on each edge from v(q), the input charge in fC."""
    rise = values["q1"] - values["q0"]
    fall = values["q2"] - values["q1"]
    if rise >= 0 or fall <= 0:
        raise SizingError(f"{what}: the input charge does not rise and fall with the input "
                          f"(rise {rise:g} fC, fall {fall:g} fC)")
    if abs(rise + fall) > 0.01 * abs(rise):
        raise SizingError(f"{what}: the input charge does not return after a full period "
                          f"({rise:g} fC in, {fall:g} fC out)")
    return -rise * 1e-15 / vdd, fall * 1e-15 / vdd


def parse_sweep(log, lists):
    """{(vdd, size): Edges} for the buffers and {(vdd, wn, wp): Edges} for inv_1."""
    buffers, reference = {}, {}
    for line in log.splitlines():
        if not line.startswith("SIZING"):
            continue
        if line.strip() == "SIZING done":
            continue
        m = LINE.match(line)
        if not m:
            raise SizingError(f"garbled sweep line '{line.strip()}'")
        vdd, copy, wn, wp = float(m.group(1)), m.group(2), float(m.group(3)), float(m.group(4))
        what = f"vdd {vdd:g} copy {copy} wn {wn:g} wp {wp:g}"
        values = {}
        for name, text in zip(FIELDS, m.groups()[4:]):
            try:
                values[name] = float(text)
            except ValueError:
                raise SizingError(f"{what}: the measure {name} is missing or reads '{text}'")
        if values["tplh"] <= 0 or values["tphl"] <= 0:
            raise SizingError(f"{what}: a delay is not positive ({values['tplh']:g}, {values['tphl']:g} s)")
        edges = Edges(values["tplh"], values["tphl"], *charges(values, vdd, what))
        if vdd not in lists["vdd"] or wn not in lists["wn"] or wp not in lists["wp"] or \
                copy not in lists["copy"] + ["inv_1"]:
            raise SizingError(f"{what}: the log names a size the bench does not sweep")
        if copy == "inv_1":
            key, table = (vdd, wn, wp), reference
        else:
            key, table = (vdd, Size(*fingers(copy), wn, wp)), buffers
        if key in table:
            raise SizingError(f"{what}: measured twice")
        table[key] = edges
    if not re.search(r"^SIZING done\s*$", log, re.MULTILINE):
        raise SizingError("the sweep log ends before the bench's last line")
    missing = [f"vdd {vdd:g} {copy} wn {wn:g} wp {wp:g}"
               for vdd in lists["vdd"] for wp in lists["wp"] for wn in lists["wn"]
               for copy in lists["copy"] + ["inv_1"]
               if (copy == "inv_1" and (vdd, wn, wp) not in reference)
               or (copy != "inv_1" and (vdd, Size(*fingers(copy), wn, wp)) not in buffers)]
    if missing:
        raise SizingError(f"sweep rows missing: {', '.join(missing[:4])}"
                          + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return buffers, reference


# CHOICE
def within_limit(edges, reference):
    """Both edges' input capacitance no larger than inv_1's in the same transient."""
    return (edges.cin_rise <= reference.cin_rise * (1 + CIN_RESOLUTION)
            and edges.cin_fall <= reference.cin_fall * (1 + CIN_RESOLUTION))


def choose(buffers, reference, vdd=SWEEP_VDD):
    """The size with the least mean delay among those within inv_1's input capacitance."""
    kept = [size for (v, size) in buffers
            if v == vdd and within_limit(buffers[(v, size)], reference[(v, size.wn, size.wp)])]
    if not kept:
        raise SizingError(f"no swept size at {vdd:g} V has an input capacitance within inv_1's")
    chosen = min(kept, key=lambda s: (buffers[(vdd, s)].mean, buffers[(vdd, s)].cin_rise,
                                      s.nfingers, s.pfingers, s.wn, s.wp))
    return chosen, kept


# DECKS
PLAIN_DECK = """\
* plain check deck: egmull__buf_2 first stage {label} at {vdd} V, tt, 25 C, 20 fF
.lib {pdk}/{models} tt
.temp 25
.options gmin=1e-15
VPWR vpwr 0 {vdd}

* BUFFER
Vin x 0 PULSE(0 {vdd} {tdel} 100p 100p {tpw} {tper})
Vsense a x 0
Fq 0 q Vsense 1
Cq q 0 1f
Rq q 0 1e30
{first}
XMN0 y m 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMN1 y m 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMP0 y m vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP1 y m vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP2 y m vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP3 y m vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
CL y 0 20f

* INV_1
Vin1 x1 0 PULSE(0 {vdd} {tdel} 100p 100p {tpw} {tper})
Vsense1 a1 x1 0
Fq1 0 qr Vsense1 1
Cq1 qr 0 1f
Rq1 qr 0 1e30
XMN1N y1 a1 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMN1P0 y1 a1 vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMN1P1 y1 a1 vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
CL1 y1 0 20f

.tran 20p {tstop} 0 {tmax}
.meas tran tplh trig v(a) val={half} rise=1 targ v(y) val={half} rise=1
.meas tran tphl trig v(a) val={half} fall=1 targ v(y) val={half} fall=1
.meas tran q0 find v(q) at={before}
.meas tran q1 find v(q) at={turn}
.meas tran q2 find v(q) at={tstop}
.meas tran r0 find v(qr) at={before}
.meas tran r1 find v(qr) at={turn}
.meas tran r2 find v(qr) at={tstop}
.meas tran qi integ i(Vsense) from={before} to={turn}
.end
"""

OP_DECK = """\
* egmull__inv_1 and egmull__inv_2 drive, egmull__tie_1 levels at {corner}
.lib {pdk}/{models} {process}
.temp {temp}
.options gmin=1e-15
.include {inv_1}
.include {inv_2}
.include {tie_1}
VPWR vpwr 0 {vdd}

* DRIVE
* Outputs held at half the supply, inputs at each rail
Vu1 yu1 0 {half}
Xu1 0 yu1 vpwr 0 vpwr 0 egmull__inv_1
Vd1 yd1 0 {half}
Xd1 vpwr yd1 vpwr 0 vpwr 0 egmull__inv_1
Vu2 yu2 0 {half}
Xu2 0 yu2 vpwr 0 vpwr 0 egmull__inv_2
Vd2 yd2 0 {half}
Xd2 vpwr yd2 vpwr 0 vpwr 0 egmull__inv_2

* TIE
* One copy with open outputs, one with HI held at 90 % and one with LO at 10 % of the supply
Vt0 vt0 0 {vdd}
Xt0 hi0 lo0 vt0 0 vt0 0 egmull__tie_1
Vt1 vt1 0 {vdd}
Xt1 hi1 lo1 vt1 0 vt1 0 egmull__tie_1
Vhi hi1 0 {hi_held}
Vt2 vt2 0 {vdd}
Xt2 hi2 lo2 vt2 0 vt2 0 egmull__tie_1
Vlo lo2 0 {lo_held}

.control
set num_threads=1
op
let up1 = i(vu1)
let down1 = -i(vd1)
let up2 = i(vu2)
let down2 = -i(vd2)
let hi = v(hi0)
let lo = v(lo0)
let leak = -i(vt0)
let source = i(vhi)
let sink = -i(vlo)
echo "DRIVE inv_1 up=$&up1 down=$&down1"
echo "DRIVE inv_2 up=$&up2 down=$&down2"
echo "TIE hi=$&hi lo=$&lo leak=$&leak source=$&source sink=$&sink"
echo "OP done"
.endc
.end
"""


def first_stage_lines(size):
    lines = [f"XMNA{k} m a 0 0 sky130_fd_pr__nfet_01v8_lvt W={size.wn:g} L=0.15" for k in range(size.nfingers)]
    lines += [f"XMPA{k} m a vpwr vpwr sky130_fd_pr__pfet_01v8 W={size.wp:g} L=0.15" for k in range(size.pfingers)]
    return "\n".join(lines)


def plain_deck(size, vdd, pdk):
    return PLAIN_DECK.format(label=size.label(), vdd=vdd, pdk=pdk, models=MODELS, first=first_stage_lines(size),
                             half=vdd / 2, tmax=PLAIN_TMAX[vdd], **TIMING[vdd])


def op_deck(corner, pdk):
    return OP_DECK.format(corner=corner.name, pdk=pdk, models=MODELS, process=corner.process, temp=corner.temp,
                          vdd=corner.vdd, half=corner.vdd / 2, hi_held=(1 - TIE_SHARE) * corner.vdd,
                          lo_held=TIE_SHARE * corner.vdd, **{name: path for name, path in CELLS.items()})


def sweep_deck(pdk):
    return BENCH.read_text().replace("@PDK_ROOT@", pdk).replace("@REPO@", str(REPO))


# OP AND PLAIN LOGS
def number_fields(line, names, what):
    words = line.split()
    pairs = [word.split("=", 1) for word in words]
    if [pair[0] for pair in pairs] != list(names) or any(len(pair) != 2 for pair in pairs):
        raise SizingError(f"{what}: garbled line '{line.strip()}'")
    values = {}
    for key, text in pairs:
        try:
            values[key] = float(text)
        except ValueError:
            raise SizingError(f"{what}: {key} is missing or reads '{text}'")
    return values


def parse_op(log, what):
    """{'inv_1': {up, down}, 'inv_2': {up, down}, 'tie': {...}} from an op deck's log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["DRIVE"] and len(words) >= 2:
            cell = words[1]
            if cell not in ("inv_1", "inv_2"):
                raise SizingError(f"{what}: garbled line '{line.strip()}'")
            found[cell] = number_fields(" ".join(words[2:]), ("up", "down"), what)
        elif words[:1] == ["TIE"]:
            found["tie"] = number_fields(" ".join(words[1:]), ("hi", "lo", "leak", "source", "sink"), what)
    for key in ("inv_1", "inv_2", "tie"):
        if key not in found:
            raise SizingError(f"{what}: no {key} line in the log")
    if not re.search(r"^OP done\s*$", log, re.MULTILINE):
        raise SizingError(f"{what}: the log ends before the deck's last line")
    return found


PLAIN_FIELDS = ("tplh", "tphl", "q0", "q1", "q2", "r0", "r1", "r2", "qi")


def parse_plain(log, vdd, what):
    """(buffer Edges, inv_1's (cin_rise, cin_fall), meas integ's rising charge in C) from a plain deck."""
    values = {}
    for name, text in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE):
        if name in PLAIN_FIELDS:
            try:
                values[name] = float(text)
            except ValueError:
                raise SizingError(f"{what}: {name} reads '{text}'")
    missing = [name for name in PLAIN_FIELDS if name not in values]
    if missing:
        raise SizingError(f"{what}: the deck did not print {', '.join(missing)}")
    buffer = Edges(values["tplh"], values["tphl"], *charges(values, vdd, what))
    inv_1 = charges({"q0": values["r0"], "q1": values["r1"], "q2": values["r2"]}, vdd, f"{what} inv_1")
    return buffer, inv_1, values["qi"]


# CHECKS
def drive_ratios(op):
    """inv_2's pull-up and pull-down current over inv_1's."""
    return {edge: op["inv_2"][edge] / op["inv_1"][edge] for edge in ("up", "down")}


def drive_misses(ratios_by_corner):
    return [f"{corner} {edge} ratio {ratio:.6f}" for corner, ratios in ratios_by_corner.items()
            for edge, ratio in ratios.items() if abs(ratio / 2 - 1) > DRIVE_TOLERANCE]


def tie_misses(ties, vdds):
    misses = []
    for corner, tie in ties.items():
        vdd = vdds[corner]
        if tie["hi"] < (1 - TIE_SHARE) * vdd:
            misses.append(f"{corner} HI at {tie['hi']:.4g} V")
        if tie["lo"] > TIE_SHARE * vdd:
            misses.append(f"{corner} LO at {tie['lo']:.4g} V")
        if tie["source"] <= 0 or tie["sink"] <= 0:
            misses.append(f"{corner} an output does not hold 10 % of its rail against no load")
    return misses


def gates_on_rails(path=CELLS["tie_1"]):
    """Devices of a schematic whose gate is a supply or ground port."""
    cell = cdl.read(path)
    return [f"{d.name} ({d.g})" for d in cell.devices if d.g in ("VPWR", "VGND", "VPB", "VNB")]


def schematic_first_stage(path=BUF_2):
    """(nfet widths, pfet widths) in um of the devices gated by A."""
    cell = cdl.read(path)
    n = sorted(d.w / 1000 for d in cell.devices if d.g == "A" and d.kind == "n")
    p = sorted(d.w / 1000 for d in cell.devices if d.g == "A" and d.kind == "p")
    return n, p


# REPORT
def write_section(body, report=REPORT):
    try:
        report_section.write(report, HEADING, body)
    except report_section.SectionError as e:
        raise SizingError(str(e)) from None


def ns(t):
    return f"{t * 1e9:.2f} ns"


def ps(t):
    return f"{t * 1e12:.1f} ps"


def ff(c):
    return f"{c * 1e15:.3f}"


def current(i):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(i) >= scale:
            return f"{i / scale:.3g} {unit}"
    return f"{i * 1e18:.3g} aA"


def pct(x, digits=1, sign=False):
    return f"{x * 100:{'+' if sign else ''}.{digits}f} %"


def corner_order(names, vdds):
    """0.5 V corners in the order given, then the others."""
    return sorted(names, key=lambda name: (vdds[name] > 1, list(names).index(name)))


def section(run):
    buffers, reference, chosen, kept = run["buffers"], run["reference"], run["chosen"], run["kept"]
    vdd = SWEEP_VDD
    inv_1_size = Size(1, 2, 0.6, 0.8)
    if (vdd, inv_1_size) not in buffers or (1.8, inv_1_size) not in buffers:
        raise SizingError(f"the sweep has no row for a first stage of inv_1's devices, {inv_1_size.label()} um")
    ref_rise = [reference[k].cin_rise for k in reference if k[0] == vdd]
    ref_fall = [reference[k].cin_fall for k in reference if k[0] == vdd]
    now = buffers[(vdd, inv_1_size)]
    now_ref = reference[(vdd, inv_1_size.wn, inv_1_size.wp)]
    best = buffers[(vdd, chosen)]
    ref = reference[(vdd, chosen.wn, chosen.wp)]
    names = corner_order(list(run["ops"]), run["vdds"])
    plain_edges, plain_ref, integ = run["plain"][vdd]
    out = []
    w = out.append

    w(f"{HEADING}\n")
    w(f"Generated by `python3 benches/run_sizing_buf_2.py` (rerun it rather than edit this section); "
      f"run {run['started']:%Y-%m-%d %H:%M} UTC, ngspice {run['version']}, one thread per process, "
      "gmin 1e-15 S, sky130A combined models. Schematic level: the devices carry W and L only, "
      "so wiring and drain junctions are not modelled.\n")
    w("inv_2 is inv_1's devices twice over: two nfet_01v8_lvt of 0.6 um and four pfet_01v8 fingers "
      "of 0.8 um, each a device. At 0.5 V the current per width depends on the finger width, so "
      "inv_2 keeps inv_1's fingers rather than widening them.\n")

    # BUF_2
    w("### buf_2 first stage\n")
    counts = sorted({(s.nfingers, s.pfingers) for (v, s) in buffers if v == vdd})
    swept = sum(1 for (v, _) in buffers if v == vdd)
    wns = sorted({s.wn for (v, s) in buffers if v == vdd})
    wps = sorted({s.wp for (v, s) in buffers if v == vdd})
    w("The bench `benches/sizing_buf_2.sp` drives each first stage into egmull__inv_2 and 20 fF "
      "at tt, 25 C, with input edges of 100 ps (0 to 100 %), and takes both delays at half the "
      f"supply. It sweeps one or two nfet fingers of {wns[0]:.2f} to {wns[-1]:.2f} um and one to "
      f"four pfet fingers of {wps[0]:.2f} to {wps[-1]:.2f} um ({len(wns)} and {len(wps)} widths, "
      f"{swept} sizes), each finger a device, with `tran 20p 2u 0 1n` at 0.5 V and "
      "`tran 20p 45n 0 10p` at 1.8 V.\n")
    w("The input capacitance of each edge is the charge drawn from the input source over the swing, "
      "divided by the swing, as the characteriser takes it. The source current is integrated on a "
      "1 fF capacitor, because `meas integ` over a window picks up the trapezoidal ringing of the "
      f"current: in the plain deck at 0.5 V it gives {abs(integ) * 1e15:.4f} fC for the rising edge of "
      f"the chosen size, against {plain_edges.cin_rise * vdd * 1e15:.4f} fC from the capacitor. "
      "egmull__inv_1 (into 20 fF) runs in the same transient as every size, and a size is kept "
      f"when both of its edges are within inv_1's. Over the {len(ref_rise)} transients at 0.5 V inv_1 measures {min(ref_rise) * 1e15:.4f} to "
      f"{max(ref_rise) * 1e15:.4f} fF (rise) and {min(ref_fall) * 1e15:.4f} to "
      f"{max(ref_fall) * 1e15:.4f} fF (fall). A first stage of inv_1's own devices, buf_2's size "
      f"before this sweep, measures {pct(now.cin_rise / now_ref.cin_rise - 1, 2, True)} (rise) and "
      f"{pct(now.cin_fall / now_ref.cin_fall - 1, 2, True)} (fall) against it, so the comparison "
      f"allows {pct(CIN_RESOLUTION)} for the integration.\n")
    w(f"{len(kept)} of the {swept} sizes are within the limit. The fastest of each finger "
      "arrangement at 0.5 V:\n")
    w("| nfet fingers (um) | pfet fingers (um) | Cin rise (fF) | Cin fall (fF) | tplh | tphl | mean |")
    w("|---|---|---|---|---|---|---|")
    rows = []
    for nf, pf in counts:
        group = [s for s in kept if (s.nfingers, s.pfingers) == (nf, pf)]
        if not group:
            rows.append((float("inf"), f"| {nf} | {pf} | none within the limit | | | | |"))
            continue
        size = min(group, key=lambda s: buffers[(vdd, s)].mean)
        e = buffers[(vdd, size)]
        mark = " **(chosen)**" if size == chosen else ""
        rows.append((e.mean, f"| {nf} x {size.wn:.2f} | {pf} x {size.wp:.2f} | {ff(e.cin_rise)} | "
                             f"{ff(e.cin_fall)} | {ns(e.tplh)} | {ns(e.tphl)} | {ns(e.mean)}{mark} |"))
    for _, row in sorted(rows, key=lambda r: r[0]):
        w(row)
    w(f"| 1 x 0.60 | 2 x 0.80 | {ff(now.cin_rise)} | {ff(now.cin_fall)} | {ns(now.tplh)} | {ns(now.tphl)} | "
      f"{ns(now.mean)} (inv_1's devices) |")
    w("")
    w("tplh runs from the input's rise to the output's rise, tphl from fall to fall. Every swept "
      "size, at both supplies, is in `build/run/sizing_buf_2/sweep.csv` (not committed).\n")

    high = buffers[(1.8, chosen)]
    high_ref = reference[(1.8, chosen.wn, chosen.wp)]
    high_now = buffers[(1.8, inv_1_size)]
    nfets = ("one nfet_01v8_lvt" if chosen.nfingers == 1 else f"{chosen.nfingers} nfet_01v8_lvt fingers")
    w(f"At schematic level the least mean of the two delays among the sizes within inv_1's input "
      f"capacitance is given by {nfets} of {chosen.wn:.2f} um and {chosen.pfingers} pfet_01v8 "
      f"finger{'s' if chosen.pfingers > 1 else ''} of {chosen.wp:.2f} um, L = 0.15 um.\n")
    w(f"- 0.5 V, tt, 25 C: tplh = {ns(best.tplh)}, tphl = {ns(best.tphl)}, mean {ns(best.mean)}, "
      f"{pct(best.mean / now.mean - 1, 1, True)} against a first stage of inv_1's devices. Cin = "
      f"{ff(best.cin_rise)} fF (rise) and {ff(best.cin_fall)} fF (fall), "
      f"{pct(best.cin_rise / ref.cin_rise - 1, 1, True)} and {pct(best.cin_fall / ref.cin_fall - 1, 1, True)} "
      "against inv_1.")
    w(f"- 1.8 V, tt, 25 C: tplh = {ps(high.tplh)}, tphl = {ps(high.tphl)}, mean {ps(high.mean)} "
      f"({ps(high_now.mean)} with inv_1's devices). Cin = {ff(high.cin_rise)} fF (rise) and {ff(high.cin_fall)} fF "
      f"(fall), against inv_1's {ff(high_ref.cin_rise)} and {ff(high_ref.cin_fall)} fF. The limit "
      "is set at 0.5 V only.")
    n, p = run["schematic"]
    want_n, want_p = [chosen.wn] * chosen.nfingers, [chosen.wp] * chosen.pfingers
    holds = (len(n), len(p)) == (len(want_n), len(want_p)) and all(
        abs(a - b) < 1e-6 for a, b in zip(n + p, want_n + want_p))
    w("- The schematic of egmull__buf_2 " + ("holds this first stage."
      if holds else f"does not hold this first stage (its nfets {n}, pfets {p} um); section "
      "\"buf_2 as laid out\" gives the reason."))
    w("")

    w("Plain decks, without `alterparam`, with the devices written out and a finer TMAX (0.2 ns at "
      "0.5 V, 2 ps at 1.8 V), check the chosen size. The runner writes them into its run folder.\n")
    w("| Supply | Figure | Sweep | Plain | Diff |")
    w("|---|---|---|---|---|")
    worst = 0.0
    for supply in (0.5, 1.8):
        sweep_edges = buffers[(supply, chosen)]
        check = run["plain"][supply][0]
        show = ns if supply < 1 else ps
        for name, a, b, unit in (("tplh", sweep_edges.tplh, check.tplh, show),
                                 ("tphl", sweep_edges.tphl, check.tphl, show),
                                 ("Cin rise", sweep_edges.cin_rise, check.cin_rise, lambda c: f"{ff(c)} fF"),
                                 ("Cin fall", sweep_edges.cin_fall, check.cin_fall, lambda c: f"{ff(c)} fF")):
            diff = (b - a) / a
            worst = max(worst, abs(diff))
            w(f"| {supply:g} V | {name} | {unit(a)} | {unit(b)} | {pct(diff, 2, True)} |")
    w("")
    w(f"The sweep and the plain decks agree within {pct(worst, 2)} "
      + ("(inside the 1 % check)." if worst <= 0.01 else "(**outside the 1 % check**).")
      + f" At 0.5 V the plain deck gives the chosen stage {plain_edges.cin_rise / plain_ref[0]:.4f} (rise) "
      f"and {plain_edges.cin_fall / plain_ref[1]:.4f} (fall) times inv_1's input capacitance.\n")

    # INV_2
    w("### inv_2 drive\n")
    w("Output current with the output held at half the supply and the input at VGND (up) or VPWR "
      f"(down), from an op point of each schematic. The ratio must be 2 within {pct(DRIVE_TOLERANCE)}.\n")
    w("| Corner | inv_1 up | inv_2 up | Ratio | inv_1 down | inv_2 down | Ratio |")
    w("|---|---|---|---|---|---|---|")
    for name in names:
        op = run["ops"][name]
        ratios = drive_ratios(op)
        w(f"| {name} | {current(op['inv_1']['up'])} | {current(op['inv_2']['up'])} | {ratios['up']:.4f} | "
          f"{current(op['inv_1']['down'])} | {current(op['inv_2']['down'])} | {ratios['down']:.4f} |")
    w("")
    misses = drive_misses({name: drive_ratios(op) for name, op in run["ops"].items()})
    spread = max(abs(r / 2 - 1) for op in run["ops"].values() for r in drive_ratios(op).values())
    w((f"The ratio is 2 within {spread:.1e} at every corner. " if not misses
       else f"**Outside the tolerance:** {'; '.join(misses)}. ")
      + "At schematic level this follows from the devices, which are inv_1's in parallel. The "
      "extracted cells differ in wiring and diffusion sharing, and are not compared here.\n")

    # TIE_1
    w("### tie_1\n")
    w("Op point of the schematic with open outputs (levels, and leakage from VPWR), and the current "
      f"each output gives with HI held at {pct(1 - TIE_SHARE, 0)} and LO at {pct(TIE_SHARE, 0)} of "
      "the supply. LO's sink includes the weaker drive of HI, which LO gates.\n")
    w("| Corner | HI | LO | Leakage | HI source at 90 % | LO sink at 10 % |")
    w("|---|---|---|---|---|---|")
    for name in names:
        t = run["ops"][name]["tie"]
        leak = current(t["leak"]) if abs(t["leak"]) >= 1e-15 else "< 1 fA"
        lo = f"{t['lo'] * 1e3:.3f}".replace("-0.000", "0.000")
        w(f"| {name} | {t['hi'] * 1e3:.2f} mV | {lo} mV | {leak} | "
          f"{current(t['source'])} | {current(t['sink'])} |")
    w("")
    tmisses = tie_misses({n: op["tie"] for n, op in run["ops"].items()}, run["vdds"])
    railed = run["railed"]
    text = ("Both outputs lie within 10 % of their rails at every corner. " if not tmisses
            else f"**Outside 10 % of the rail:** {'; '.join(tmisses)}. ")
    if max(abs(op["tie"]["leak"]) for op in run["ops"].values()) < 1e-15:
        text += ("Once the outputs settle no device of the cell has a voltage across it, so the "
                 "schematic's leakage is at the simulator's floor. ")
    text += ("No device of the tie_1 schematic has its gate on VPWR, VGND, VPB or VNB." if not railed
             else f"**Gates on a rail** in the tie_1 schematic: {', '.join(railed)}.")
    w(text + "\n")

    w("### Not run\n")
    w("Extracted netlists (buf_2 is not yet placed with the new first stage), the sweep at corners "
      "other than tt, 25 C, other loads and input slews, and mismatch. The width of buf_2 in sites "
      "is known only after the placer runs.\n")
    return "\n".join(out)


# RUN
def ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else "unknown"


def run_deck(name):
    """One ngspice process on one thread in the run folder; the log's text."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(RUN_DIR / f"{name}.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN_DIR, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    text = (RUN_DIR / f"{name}.log").read_text(errors="replace")
    if proc.returncode != 0:
        raise SizingError(f"ngspice failed on {name}.sp (rc {proc.returncode}); see {RUN_DIR / name}.log")
    if char.ABORTED.search(text):
        raise SizingError(f"a transient in {name}.sp stopped early; see {RUN_DIR / name}.log")
    return text


def write_csv(buffers, reference):
    lines = ["vdd,nfingers,wn,pfingers,wp,tplh_s,tphl_s,mean_s,cin_rise_F,cin_fall_F,inv_1_cin_rise_F,inv_1_cin_fall_F"]
    for (vdd, s), e in sorted(buffers.items(), key=lambda kv: (kv[0][0], kv[1].mean)):
        r = reference[(vdd, s.wn, s.wp)]
        lines.append(f"{vdd:g},{s.nfingers},{s.wn:g},{s.pfingers},{s.wp:g},{e.tplh:.6g},{e.tphl:.6g},"
                     f"{e.mean:.6g},{e.cin_rise:.6g},{e.cin_fall:.6g},{r.cin_rise:.6g},{r.cin_fall:.6g}")
    (RUN_DIR / "sweep.csv").write_text("\n".join(lines) + "\n")


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        sys.exit("PDK_ROOT must point at a tree holding sky130A")
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        lists = bench_lists(BENCH.read_text())
        corners = char.corners(str(REPO / char.LIMITS))
        if RUN_DIR.exists():
            shutil.rmtree(RUN_DIR)
        RUN_DIR.mkdir(parents=True)
        spinit = Path(pdk, "sky130A", "libs.tech", "ngspice", "spinit").read_text()
        (RUN_DIR / ".spiceinit").write_text(spinit + "set num_threads=1\n")
        (RUN_DIR / "sizing_buf_2.sp").write_text(sweep_deck(pdk))
        for corner in corners:
            (RUN_DIR / f"op_{corner.name}.sp").write_text(op_deck(corner, pdk))

        # Sweep on one worker, op points on the other
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            sweep = pool.submit(run_deck, "sizing_buf_2")
            op_logs = {corner.name: pool.submit(run_deck, f"op_{corner.name}") for corner in corners}
            ops = {name: parse_op(job.result(), name) for name, job in op_logs.items()}
            buffers, reference = parse_sweep(sweep.result(), lists)
        write_csv(buffers, reference)
        chosen, kept = choose(buffers, reference)
        for vdd in (0.5, 1.8):
            (RUN_DIR / f"plain_{vdd:g}v.sp").write_text(plain_deck(chosen, vdd, pdk))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            plain_logs = {vdd: pool.submit(run_deck, f"plain_{vdd:g}v") for vdd in (0.5, 1.8)}
            plain = {vdd: parse_plain(job.result(), vdd, f"plain deck at {vdd:g} V")
                     for vdd, job in plain_logs.items()}
        run = dict(started=started, version=ngspice_version(), buffers=buffers, reference=reference,
                   chosen=chosen, kept=kept, plain=plain, ops=ops, vdds={c.name: c.vdd for c in corners},
                   schematic=schematic_first_stage(), railed=gates_on_rails())
        write_section(section(run))
    except (SizingError, char.CharError, cdl.CdlError, OSError) as e:
        sys.exit(f"run_sizing_buf_2: {e}")
    print(f"wrote the {HEADING[3:]} section of {REPORT.relative_to(REPO)}; chosen {chosen.label()} um")
    misses = drive_misses({n: drive_ratios(op) for n, op in ops.items()}) + tie_misses(
        {n: op["tie"] for n, op in ops.items()}, run["vdds"]) + [f"tie_1 gate on a rail: {g}" for g in run["railed"]]
    if misses:
        sys.exit("run_sizing_buf_2: " + "; ".join(misses))


if __name__ == "__main__":
    main()
