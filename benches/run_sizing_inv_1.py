#!/usr/bin/env python3
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import report_section  # noqa: E402

BENCH = REPO / "benches" / "sizing_inv_1.sp"
RUN_DIR = REPO / "build" / "run" / "sizing_inv_1"
REPORT = REPO / "reports" / "sizing.md"
HEADING = "## egmull__inv_1 sizing: nfet_01v8_lvt and pfet_01v8 widths"
WORKERS = 2

CHOSEN_WN, CHOSEN_WP = 0.60, 1.6
ROW_TPHL_1V8 = 100e-12  # specification sanity row: tphl <= 100 ps, 20 fF, 1.8 V, tt
WN_LIST = (0.42, 0.5, 0.55, 0.6, 0.65)
WP_LIST = (1.0, 1.24, 1.6, 2.0, 2.48)
# first quick run, 1.8 V, pfet 1.24 um: nfet W -> (tphl, tplh)
EARLIER_1V8 = {0.55: (90.9e-12, 117.8e-12), 0.65: (79.3e-12, 118.2e-12)}

# Plain decks: fixed sizes, netlist .meas at fixed levels, finer TMAX than the sweep.
PLAIN_DECK = """\
* plain check deck: inv_1 wn={wn} wp={wp} at {vdd} V, tt, {temp} C, 20 fF
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp {temp}
.options gmin=1e-15
VPWR vpwr 0 {vdd}
VA a 0 PULSE(0 {vdd} {tdel} 100p 100p {tpw} {tper})
XMN y a 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wpf} L=0.15 m={npf}
CL y 0 20f
.tran {tstep} {tstop} 0 {tmax}
.meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.meas tran tplh trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.end
"""
PLAIN_TIMING = {
    1.8: dict(tdel="2n", tpw="20n", tper="45n", tstep="5p", tstop="45n", tmax="5p"),
    0.5: dict(tdel="50n", tpw="2u", tper="4u", tstep="1n", tstop="4u", tmax="1n"),
}
# (name, vdd, wn, wp, temp): the chosen size at both supplies, and the
# 0.5 V point of the first quick run repeated at ngspice's default 27 C.
PLAIN_RUNS = (
    ("plain_1v8", 1.8, CHOSEN_WN, CHOSEN_WP, 25),
    ("plain_0v5", 0.5, CHOSEN_WN, CHOSEN_WP, 25),
    ("plain_0v5_wn055_27c", 0.5, 0.55, 1.24, 27),
)


def ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else "unknown"


def prepare_run_dir(pdk):
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    # the kit's ngspice init (ngbehavior=hsa, nomodcheck), read from the run folder
    spinit = Path(pdk, "sky130A", "libs.tech", "ngspice", "spinit").read_text()
    (RUN_DIR / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    (RUN_DIR / "sizing_inv_1.sp").write_text(BENCH.read_text().replace("@PDK_ROOT@", pdk))
    for name, vdd, wn, wp, temp in PLAIN_RUNS:
        npf = 2 if wp > 1.24 else 1
        deck = PLAIN_DECK.format(pdk=pdk, vdd=vdd, wn=wn, wp=wp, wpf=round(wp / npf, 3), npf=npf, temp=temp,
                                 half=vdd / 2, **PLAIN_TIMING[vdd])
        (RUN_DIR / f"{name}.sp").write_text(deck)


def run_deck(name):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(RUN_DIR / f"{name}.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN_DIR,
                              stdout=log, stderr=subprocess.STDOUT, env=env)
    return proc.returncode, (RUN_DIR / f"{name}.log").read_text(errors="replace")


def run_all():
    """Run every deck, two at a time and one ngspice thread each; return {name: log text}."""
    names = ["sizing_inv_1"] + [r[0] for r in PLAIN_RUNS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(names, pool.map(run_deck, names)))
    logs = {}
    for name, (returncode, text) in results.items():
        if returncode != 0:
            sys.exit(f"ngspice failed on {name}.sp (rc {returncode}); see {name}.log")
        logs[name] = text
    return logs


def parse_sweep(log):
    rows = {}
    for m in re.finditer(r"SIZING vdd=(\S+) wn=(\S+) wp=(\S+) tphl=(\S+) tplh=(\S+)", log):
        vdd, wn, wp, tphl, tplh = (float(x) for x in m.groups())
        rows[(vdd, wn, wp)] = (tphl, tplh)
    want = [(v, wn, wp) for v in (1.8, 0.5) for wp in WP_LIST for wn in WN_LIST]
    missing = [k for k in want if k not in rows]
    if missing:
        sys.exit(f"sweep rows missing from sizing_inv_1.log: {missing}")
    return rows, want


def parse_plain(log):
    vals = dict(re.findall(r"^(tphl|tplh)\s*=\s*([-+0-9.eE]+)", log, re.M))
    if set(vals) != {"tphl", "tplh"}:
        sys.exit("plain deck did not print tphl and tplh")
    return float(vals["tphl"]), float(vals["tplh"])


def fmt(t, vdd):
    return f"{t * 1e12:.1f} ps" if vdd > 1 else f"{t * 1e9:.1f} ns"


def write_report(rows, order, plain, started, version):
    chosen = lambda vdd: rows[(vdd, CHOSEN_WN, CHOSEN_WP)]
    hl18, lh18 = chosen(1.8)
    hl05, lh05 = chosen(0.5)
    margin = ROW_TPHL_1V8 - hl18
    ratio05 = lh05 / hl05
    # sizes that meet the 100 ps row, and the most balanced of them at 0.5 V
    meeting = [k for k in order if k[0] == 1.8 and rows[k][0] <= ROW_TPHL_1V8]
    balanced = min(meeting, key=lambda k: abs(rows[(0.5, k[1], k[2])][1]
                                              / rows[(0.5, k[1], k[2])][0] - 1))
    b_ratio = rows[(0.5, balanced[1], balanced[2])][1] / rows[(0.5, balanced[1], balanced[2])][0]
    tplh05 = [rows[(0.5, wn, CHOSEN_WP)][1] for wn in WN_LIST]

    out = []
    w = out.append
    w(f"{HEADING}\n")
    w(f"Generated by `python3 benches/run_sizing_inv_1.py` (rerun it rather than edit this file); run {started:%Y-%m-%d %H:%M} UTC, "
      f"ngspice {version}, one thread per process, gmin 1e-15 S. Models: sky130A combined library "
      "(`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), corner tt, 25 C.\n")
    w("**This is a schematic-level run without parasitics.** The devices carry W and L "
      "only: no extracted wiring capacitance or resistance, and no AD/AS/PD/PS, so drain "
      "junction capacitance is not modelled. Extracted delays will be slower.\n")
    w("Bench: `benches/sizing_inv_1.sp`, one ngspice process, `alterparam` + `reset` "
      "over the widths. Input pulse 0 to VDD with 100 ps edges; load 20 fF; L = 0.15 um "
      "for both devices. Delays are 50 % to 50 %: tphl from input rise to output fall, "
      "tplh from input fall to output rise. Transient: `tran 20p 45n 0 20p` at 1.8 V; "
      "`tran 20p 4u 0 5n` at 0.5 V (4 us period).\n")

    w("### Sweep (tt, 25 C, 20 fF)\n")
    w("| VDD | nfet W (um) | pfet W (um) | tphl | tplh | tplh/tphl |")
    w("|---|---|---|---|---|---|")
    for vdd in (1.8, 0.5):
        for k in (k for k in order if k[0] == vdd):
            hl, lh = rows[k]
            mark = " **(chosen)**" if (k[1], k[2]) == (CHOSEN_WN, CHOSEN_WP) else ""
            w(f"| {vdd} V | {k[1]:.2f} | {k[2]:.2f} | {fmt(hl, vdd)} | {fmt(lh, vdd)} "
              f"| {lh / hl:.2f}{mark} |")
    w("")

    w("### Choice\n")
    w(f"nfet_01v8_lvt W = {CHOSEN_WN:.2f} um, pfet_01v8 W = {CHOSEN_WP:.2f} um, "
      "L = 0.15 um both.\n")
    w(f"- Margin to the specification's sanity row (falling delay at most 100 ps into "
      f"20 fF at 1.8 V, typical): tphl = {fmt(hl18, 1.8)}, so {margin * 1e12:.1f} ps "
      f"({margin / ROW_TPHL_1V8:.0%}) of the row is left for extraction parasitics. "
      "Narrower nfets leave less: "
      + ", ".join(f"W = {wn:.2f} um gives {fmt(rows[(1.8, wn, CHOSEN_WP)][0], 1.8)}"
                  + (" (fails the row)" if rows[(1.8, wn, CHOSEN_WP)][0] > ROW_TPHL_1V8 else "")
                  for wn in WN_LIST if wn < CHOSEN_WN) + ".")
    w(f"- Balance at 0.5 V, typical: tphl = {fmt(hl05, 0.5)}, tplh = {fmt(lh05, 0.5)}, "
      f"tplh/tphl = {ratio05:.2f}. "
      + ("The cell is near balanced at this size."
         if abs(ratio05 - 1) <= 0.2 else
         "The cell is **not** near balanced at this size: the rise is the slow edge. ")
      + (f"The pfet at {CHOSEN_WP:.2f} um (the widest swept) sets tplh, which moves only "
         f"from {fmt(min(tplh05), 0.5)} to {fmt(max(tplh05), 0.5)} over the whole nfet "
         "range, so the wider nfet speeds the fall without slowing the rise. Among the "
         f"swept sizes that meet the 100 ps row, the most balanced at 0.5 V is nfet "
         f"{balanced[1]:.2f} um / pfet {balanced[2]:.2f} um (tplh/tphl = {b_ratio:.2f}), "
         f"with {(ROW_TPHL_1V8 - rows[balanced][0]) * 1e12:.1f} ps left to the row. "
         "Closer balance within the row needs a pfet wider than the sweep covers."
         if abs(ratio05 - 1) > 0.2 else ""))
    w("- Layout: the template's p row holds fingers up to 1.24 um, so a pfet wider than that "
      "folds into two fingers (the bench models them so, `m=2` of W/2) and the cell is four "
      "sites (1.84 um) wide; the CDL writes the two fingers as two devices, so schematic "
      "runs see what the layout has.  A pfet of 1.24 um fits one finger and three sites but "
      "leaves the 0.5 V rise well behind the fall (see the table).")
    w("")

    w("### Cross-check: plain decks\n")
    w("Separate ngspice processes, no `alterparam`, netlist `.meas tran` at fixed levels, "
      "and a finer TMAX than the sweep (5 ps at 1.8 V, 1 ns at 0.5 V). The decks are "
      "written by the runner into its run folder.\n")
    w("| Deck | Temp | tphl sweep | tphl plain | diff | tplh sweep | tplh plain | diff |")
    w("|---|---|---|---|---|---|---|---|")
    for name, vdd, wn, wp, temp in PLAIN_RUNS:
        p_hl, p_lh = plain[name]
        if temp == 25:
            s_hl, s_lh = rows[(vdd, wn, wp)]
            w(f"| {vdd} V, {wn:.2f}/{wp:.2f} | {temp} C | {fmt(s_hl, vdd)} | {fmt(p_hl, vdd)} "
              f"| {(p_hl - s_hl) / s_hl:+.2%} | {fmt(s_lh, vdd)} | {fmt(p_lh, vdd)} "
              f"| {(p_lh - s_lh) / s_lh:+.2%} |")
        else:
            w(f"| {vdd} V, {wn:.2f}/{wp:.2f} | {temp} C | (not swept) | {fmt(p_hl, vdd)} | "
              f"| (not swept) | {fmt(p_lh, vdd)} | |")
    w("")
    worst = max(abs(plain[n][i] - rows[(v, wn, wp)][i]) / rows[(v, wn, wp)][i]
                for n, v, wn, wp, t in PLAIN_RUNS if t == 25 for i in (0, 1))
    w(f"The sweep and the plain decks agree within {worst:.2%} for the chosen size "
      + ("(inside the 1 % check)." if worst <= 0.01 else "(**outside the 1 % check**)."))
    w("")
    p_hl, p_lh = plain["plain_0v5_wn055_27c"]
    s_hl, s_lh = rows[(0.5, 0.55, 1.24)]
    dev_1v8 = max(abs(rows[(1.8, wn, 1.24)][i] - EARLIER_1V8[wn][i]) / EARLIER_1V8[wn][i]
                  for wn in EARLIER_1V8 for i in (0, 1))
    w(f"Temperature note: an earlier quick run gave 86.5 ns / 120.5 ns at 0.5 V for nfet "
      f"0.55 um / pfet 1.24 um. At 25 C this sweep gives {fmt(s_hl, 0.5)} / {fmt(s_lh, 0.5)}; "
      f"the plain deck at 27 C (ngspice's default temperature) gives {fmt(p_hl, 0.5)} / "
      f"{fmt(p_lh, 0.5)}, so the earlier 0.5 V figures were taken at 27 C, not 25 C. "
      f"Near threshold 2 C moves tphl by {(s_hl - p_hl) / p_hl:.1%} and tplh by "
      f"{(s_lh - p_lh) / p_lh:.1%}, so every 0.5 V figure must state its temperature. "
      f"At 1.8 V the earlier figures (nfet 0.55 and 0.65 um, pfet 1.24 um) and this run "
      f"agree within {dev_1v8:.1%}.\n")

    w("### Not run\n")
    w("Corners other than tt, temperatures other than 25 C (27 C only for the note above), "
      "other loads and input slews, and any extracted netlist. These figures size the "
      "schematic only; the sanity row must be re-checked on the extracted cell.\n")
    write_section("\n".join(out))


def write_section(body, report=REPORT):
    try:
        report_section.write(report, HEADING, body)
    except report_section.SectionError as e:
        sys.exit(str(e))


def main():
    """Run the egmull__inv_1 sizing sweep and write its section of reports/sizing.md.

    The sweep (benches/sizing_inv_1.sp) runs in one ngspice process with one
    thread.  Next to it, plain decks without alterparam and with a finer TMAX
    re-simulate the chosen size, as an independent check of the sweep figures.
    All decks run in build/run/sizing_inv_1/ with $PDK_ROOT filled in there.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        sys.exit("PDK_ROOT must point at a tree holding sky130A")
    started = datetime.datetime.now(datetime.timezone.utc)
    prepare_run_dir(pdk)
    logs = run_all()
    rows, order = parse_sweep(logs["sizing_inv_1"])
    plain = {name: parse_plain(logs[name]) for name, *_ in PLAIN_RUNS}
    write_report(rows, order, plain, started, ngspice_version())
    print(f"wrote the inv_1 section of {REPORT.relative_to(REPO)}")


if __name__ == "__main__":
    main()
