import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import cdl, char, liberty, logic

CORNERS = ("tt_025C_1v80", "tt_025C_0v50", "ss_n40C_0v50", "sf_n40C_0v50", "fs_125C_0v50")
LOAD_FF = 20.0
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_LEF = f"{KIT}/lef/sky130_fd_sc_hd.lef"
KIT_CDL = f"{KIT}/cdl/sky130_fd_sc_hd.cdl"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
C_ELEMENT = logic.CELLS["egmull__c2_1"]

# PAIRS
# maj3_1 with its output fed back to C is a C-element: X = AB + AX + BX.
PAIRS = (
    ("egmull__inv_1", "sky130_fd_sc_hd__inv_1", {}),
    ("egmull__inv_2", "sky130_fd_sc_hd__inv_2", {}),
    ("egmull__buf_2", "sky130_fd_sc_hd__buf_2", {}),
    ("egmull__c2_1", "sky130_fd_sc_hd__maj3_1", {"C": "X"}),
    ("egmull__tie_1", "sky130_fd_sc_hd__conb_1", {}),
)
KIT_LOGIC = {
    "sky130_fd_sc_hd__inv_1": logic.Logic(inputs=("A",), output="Y", function="!A"),
    "sky130_fd_sc_hd__inv_2": logic.Logic(inputs=("A",), output="Y", function="!A"),
    "sky130_fd_sc_hd__buf_2": logic.Logic(inputs=("A",), output="X", function="A"),
    "sky130_fd_sc_hd__maj3_1": logic.Logic(inputs=("A", "B"), output="X", state="IQ", table=C_ELEMENT.table),
    "sky130_fd_sc_hd__conb_1": logic.Logic(inputs=(), constants=(("HI", 1), ("LO", 0))),
}


def constant(cell):
    """Whether the pair's kit cell has constant outputs only (a tie cell)."""
    return bool(KIT_LOGIC[cell].constants)


class CompareError(Exception):
    pass


# KIT CELLS
def kit_text(cell, root, name, what):
    path = os.path.join(root, name)
    try:
        return path, open(path).read()
    except OSError as e:
        raise CompareError(f"{cell}: cannot read the kit's {what} {path}: {e.strerror}")


def kit_ports(cell, root):
    """The port order of the kit's own CDL."""
    path, text = kit_text(cell, root, KIT_CDL, "CDL")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}((?:[ \t]+[^\n]*)?(?:\n\+[^\n]*)*)$", text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CompareError(f"{cell}: the kit's CDL {path} holds no subcircuit {cell}")
    ports = tuple(match.group(1).replace("\n+", " ").split())
    if not ports:
        raise CompareError(f"{cell}: the kit's CDL {path} gives {cell} no ports")
    return ports


def kit_subject(cell, tied, tag, build="build", root=None):
    root = root if root is not None else os.environ.get("PDK_ROOT", "")
    netlist = os.path.join(build, "extracted", f"{cell}.spice")
    ports = char.subckt_ports(netlist, cell)
    order = kit_ports(cell, root)
    if ports != order:
        raise CompareError(f"{cell}: {netlist} has ports {' '.join(ports)}, "
                           f"but the kit's order is {' '.join(order)}")
    cell_logic = KIT_LOGIC[cell]
    pins = set(cell_logic.inputs) | set(cell_logic.outputs) | set(tied) | set(SUPPLIES)
    if set(order) != pins:
        raise CompareError(f"{cell}: the kit's ports {' '.join(order)} are not the pins "
                           f"{' '.join(sorted(pins))} that the comparison wires")
    return char.Subject(cell, netlist, ports, cell_logic, tied=dict(tied), tag=tag)


def kit_area(cell, root):
    path, text = kit_text(cell, root, KIT_LEF, "LEF")
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise CompareError(f"{cell}: no SIZE in {path}")
    return float(match.group(1)) * float(match.group(2))


# INPUT EDGES
# Both edges take the middle of the corner's index: at tt each edge's own
# scale, at ss, sf and fs the fourth of the seven points that both share.
# The report says where that edge lies against inv_1's own slews into 20 fF.
def input_edges(corner):
    index = corner.index()
    return {edge: index[edge][len(index[edge]) // 2] for edge in char.EDGES}


# ONE CORNER
UNRUN = re.compile(r"TST(?:EP|OP) is invalid")


def without_unrun_aborts(text):
    """The log less the abort notes of transients that never started.

    When a point's first run sees no output edge, its later runs get no
    TMAX and STOP, and ngspice notes the refused transient as aborted.
    char reads any abort as a stopped transient and refuses every later
    point, so each such note is dropped here; a true abort (timestep too
    small) is kept.
    """
    lines, unrun = [], False
    for line in text.splitlines():
        if UNRUN.search(line):
            unrun = True
        elif char.ABORTED.search(line) and unrun and "timestep too small" not in line.lower():
            unrun = False
            continue
        elif line.startswith(("point ", "leakage ", "* ")):
            unrun = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def silent_points(text):
    """Points whose first run saw no whole output edge, 20 to 80 %, within the corner's wait."""
    found = set()
    for line in text.splitlines():
        # past a stopped transient every line is suspect, and char rejects it
        if char.ABORTED.search(line):
            break
        words = line.split()
        if len(words) < 2 or words[0] != "point" or not words[1].isdigit():
            continue
        fields = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if fields.get("d1") == "" or fields.get("s1") == "":
            found.add(int(words[1]))
    return found


def summary(cell_data):
    """Delay and slew of each output edge, energy per transition and mean leakage."""
    result = {}
    for arc in cell_data["arcs"]:
        entry = result.setdefault(arc["output_edge"], {"delay": [], "slew": [], "energy": []})
        for name in entry:
            entry[name].append(arc[name][0][0])
    figures = {}
    for edge, entry in result.items():
        for name, values in entry.items():
            figures[f"{name}_{edge}"] = max(values)
    leakages = [item["power"] for item in cell_data["leakage"]]
    if not leakages:
        raise CompareError("no stable state was measured")
    figures["leakage"] = sum(leakages) / len(leakages)
    return figures


def cell_result(subject, corner, point_list, found_points, leakages, found_leakage, silent, transitions):
    """One cell's figures; an output edge with a point in silent has none."""
    own_points = [point for point in point_list if point.subject is subject]
    quiet = [point for point in own_points if point.index in silent]
    measured = [point for point in own_points if point.index not in silent]
    own_leakages = [(index, item) for index, item in enumerate(leakages) if item[0] is subject]
    char.require(found_points, found_leakage, corner.name, measured, own_leakages)
    data = char.tables([subject], corner, measured, found_points, leakages, found_leakage,
                       loads_ff=(LOAD_FF,), transitions=transitions)
    try:
        figures = summary(data["cells"][subject.cell])
    except CompareError as e:
        raise CompareError(f"{subject.cell} at {corner.name}: {e}")
    silent_edges = sorted({point.arc.output_edge for point in quiet})
    for edge in silent_edges:
        for name in ("delay", "slew", "energy"):
            figures.pop(f"{name}_{edge}", None)
    result = {"figures": figures, "silent": silent_edges, "quiet_arcs": [point.arc.name() for point in quiet]}
    if subject.logic.constants:
        names = char.leakage_fields(subject.logic)[1:]
        index = own_leakages[0][0]
        result["levels"] = {pin: found_leakage[index][name] for name, pin in zip(names, subject.logic.outputs)}
    return result


def subjects_of(build, root):
    subjects = []
    for number, (own, kit, tied) in enumerate(PAIRS):
        subjects.append(char.own_subject(own, netlist=os.path.join(build, "extracted", f"{own}.spice"),
                                         tag=f"o{number}"))
        subjects.append(kit_subject(kit, tied, f"k{number}", build, root))
    return subjects


def compare_corner(corner, build="build", root=None, log_text=None):
    root = root if root is not None else os.environ.get("PDK_ROOT", "")
    subjects = subjects_of(build, root)
    edges = input_edges(corner)
    transitions = {edge: (value,) for edge, value in edges.items()}
    point_list, leakages = [], []
    for subject in subjects:
        point_list += char.points(subject, corner, loads_ff=(LOAD_FF,), transitions=transitions)
        leakages += [(subject, vector, state) for vector, state in logic.stable_states(subject.logic)]
    for index, point in enumerate(point_list):
        point.index = index
    start = time.monotonic()
    if log_text is None:
        run_dir = os.path.join(build, "run", "kit", corner.name)
        log_text = char.run_deck(char.deck(subjects, corner, point_list, leakages, root), corner, run_dir)
    seconds = time.monotonic() - start
    log_text = without_unrun_aborts(log_text)
    char.require_end(log_text, corner.name)
    found_points, found_leakage = char.log_results(log_text, corner.name, point_list, leakages)
    silent = silent_points(log_text)
    cells = {}
    for subject in subjects:
        cells[subject.cell] = cell_result(subject, corner, point_list, found_points, leakages, found_leakage,
                                          silent, transitions)
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "shared": corner.shared,
            "transitions": edges, "wait": corner.wait, "load": LOAD_FF * 1e-15,
            "points": len(point_list), "seconds": round(seconds, 1), "cells": cells}


# REPORT
def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as e:
        raise CompareError(f"cannot run ngspice: {e.strerror}")
    match = re.search(r"ngspice-(\S+)", text)
    return match.group(1) if match else "unknown"


def time_unit(seconds):
    for unit, name in ((1e-9, "ps"), (1e-6, "ns")):
        if seconds < unit:
            return unit * 1e-3, name
    return 1e-6, "us"


def duration(seconds):
    for unit, name in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if seconds >= unit:
            return f"{seconds / unit:.4g} {name}"
    return f"{seconds / 1e-12:.4g} ps"


def scaled(value, unit):
    return f"{value / unit:.4g}"


INTRODUCTION = """\
We set each egmull cell beside the nearest sky130_fd_sc_hd cell at tt, 1.8 V and
at each 0.5 V corner of the specification.

| egmull | kit | wiring |
|---|---|---|
{pairs}

Each cell is simulated from its extracted netlist (`signoff extract`) by the
characteriser of the Liberty views, in one ngspice process a corner, with the
kit's device models and gmin = 1e-15 S.  Own and kit cells take the same
input edge, a straight ramp, and drive 20 fF.  Delays are taken at half the
supply and slews from 20 to 80 %.  Where the input edge is slower than the
output's, the output can pass half the supply first, and the delay is then
negative (inv_2's rise at fs_125C_0v50).  Energy is the supplies' energy for one
output edge, less leakage and, on a rising edge, the load's CV^2.  Leakage is
the mean over the cell's stable states.  Each figure is the larger over the
cell's inputs (A or B), and where an input moves the output in more than one
side state, the slowest is taken.

Each input edge is the middle of the corner's transition index.  At tt each
edge has its own scale, near the cells' output transitions into 20 fF.  At
ss, sf and fs one seven-point index serves both edges, and both take its
fourth point, the middle in log as at tt.  We take that point because it is
an edge that a like cell delivers into the same load: each corner's section
says whether it lies between egmull__inv_1's own rising and falling slews
into 20 fF there.

An output edge that does not pass from 20 to 80 % within the corner's wait
after the input ramp (80 times the top of its index) is reported as "none
within" that time, and that edge has no figures.  The kit's cells pull up
through pfet_01v8_hvt devices, where ours take pfet_01v8, and at -40 C and
0.5 V those are deep below threshold.  The same choice costs leakage at
fs, 125 C, where our cells leak 55 to 205 times the kit's.

The tie cells have no inputs, so only their area, the levels of HI and LO
(to 1 uV) and their leakage are given, from one operating point.  The kit's
conb_1 holds two poly resistors (sky130_fd_pr__res_generic_po) and no
junction.  In tie_1 with its outputs open every node sits at a rail, so no
junction is reverse-biased.  Neither extracted netlist holds the n-well's
own junction, so both cells leak nothing in simulation, and tie_1's figures
(a few 1e-18 A, of either sign) are the solver's rounding of zero.

signoff's arcs check simulates our own cells' tables again, but not the
kit's.  Each kind of figure of the kit's cells is compared once with a
second simulation of its own deck (`python3 -m egmull.charcheck`, section
"Checks of the figures" of "Liberty views"): leakage of inv_1 at
tt_025C_0v50 and of inv_2 at fs_125C_0v50 against an operating point of the
bare off devices, energy of inv_1 at tt_025C_0v50 and of buf_2 at
fs_125C_0v50 against a pulse transient, delay and slew of maj3_1 (C on X) at
tt_025C_1v80 against a sequence, and delay and slew of buf_2 at fs_125C_0v50,
on the shared index's input edge, against the same pulse.
"""


def timed_row(cell, area, entry, corner, unit, none):
    figures = entry["figures"]
    row = [cell, f"{area:.3f}"]
    for key, scale in (("delay_rise", unit), ("delay_fall", unit), ("slew_rise", unit),
                       ("slew_fall", unit), ("energy_rise", 1e-15), ("energy_fall", 1e-15)):
        silent = key.split("_")[1] in entry["silent"]
        if silent and key in figures:
            raise CompareError(f"{cell} at {corner}: a figure {key} for an edge that did not come")
        if not silent and key not in figures:
            raise CompareError(f"{cell} at {corner}: no {key}")
        row.append(none if silent else scaled(figures[key], scale))
    if "leakage" not in figures:
        raise CompareError(f"{cell} at {corner}: no leakage")
    row.append(scaled(figures["leakage"], 1e-12))
    return "| " + " | ".join(row) + " |"


def tie_row(cell, area, entry, corner):
    levels = entry.get("levels", {})
    if sorted(levels) != ["HI", "LO"] or "leakage" not in entry["figures"]:
        raise CompareError(f"{cell} at {corner}: no levels of HI and LO or no leakage")
    high, low = (round(levels[pin], 6) + 0.0 for pin in ("HI", "LO"))
    return f"| {cell} | {area:.3f} | {high:.6g} | {low:.6g} | {scaled(entry['figures']['leakage'], 1e-12)} |"


def edge_sentence(result, unit, name):
    """The corner's input edges, and at a shared index where they lie against inv_1's own slews."""
    rise, fall = (result["transitions"][edge] for edge in char.EDGES)
    if not result["shared"]:
        return f"Input transitions (20 to 80 %): {scaled(rise, unit)} {name} rising and {scaled(fall, unit)} {name} falling."
    if rise != fall:
        raise CompareError(f"{result['corner']}: one index serves both edges, but the input edges differ")
    figures = result["cells"]["egmull__inv_1"]["figures"]
    slews = sorted(figures[key] for key in ("slew_rise", "slew_fall") if key in figures)
    where = "between" if len(slews) == 2 and slews[0] <= rise <= slews[1] else "not between"
    return (f"Input transitions (20 to 80 %): {scaled(rise, unit)} {name} on both edges, the fourth point of "
            f"the shared index, {where} egmull__inv_1's own slews into 20 fF here.")


def report(results, areas, command, when, version, jobs=2, seconds=None):
    pairs = "\n".join(f"| {own} | {kit} | {'X fed back to C, a C-element' if tied else ''} |"
                      for own, kit, tied in PAIRS)
    lines = ["# egmull cells beside the kit's", "",
             f"Generated by `{command}` on {when} (ngspice {version}); do not edit.", ""]
    lines += INTRODUCTION.format(pairs=pairs).splitlines()
    lines.append("")
    for result in results:
        corner = result["corner"]
        unit, name = time_unit(min(result["transitions"].values()))
        none = f"none within {duration(result['wait'])}"
        lines += [f"## {corner}", "",
                  f"{edge_sentence(result, unit, name)}  Each edge waits {duration(result['wait'])}.", "",
                  f"| cell | area um2 | rise delay {name} | fall delay {name} | rise slew {name} | "
                  f"fall slew {name} | energy rise fJ | energy fall fJ | leakage pW |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += [timed_row(cell, areas[cell], result["cells"][cell], corner, unit, none)
                  for own, kit, _ in PAIRS if not constant(kit) for cell in (own, kit)]
        lines += ["", f"| tie cell | area um2 | HI V | LO V | leakage pW |", "|---|---|---|---|---|"]
        lines += [tie_row(cell, areas[cell], result["cells"][cell], corner)
                  for own, kit, _ in PAIRS if constant(kit) for cell in (own, kit)]
        lines.append("")
    silent = [(result, cell, entry) for result in results for cell, entry in result["cells"].items()
              if entry["silent"]]
    if silent:
        lines += ["## Edges that did not come", "",
                  "| corner | cell | output edge | waited | arcs |", "|---|---|---|---|---|"]
        for result, cell, entry in silent:
            lines.append(f"| {result['corner']} | {cell} | {' and '.join(entry['silent'])} | "
                         f"{duration(result['wait'])} | {', '.join(entry['quiet_arcs'])} |")
        lines.append("")
    lines += ["## Run", "",
              f"One ngspice process a corner, {jobs} at a time, one thread each, on the 8-core machine",
              "shared with other runs, so the times carry noise.  Each time includes the model load.", "",
              "| corner | transient points | time s |", "|---|---|---|"]
    for result in results:
        lines.append(f"| {result['corner']} | {result['points']} | {result['seconds']:.1f} |")
    if seconds is not None:
        lines.append(f"| all, side by side | | {seconds:.1f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egmull.kitcmp",
                                 description="Run egmull's cells beside the kit's at every corner and write the report.")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time")
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="reports/kit-comparison.md")
    args = ap.parse_args(argv)
    root = os.environ.get("PDK_ROOT", "")
    try:
        if not root:
            raise CompareError("PDK_ROOT is not set")
        areas = {}
        for own, kit, _ in PAIRS:
            areas[own] = liberty.cell_area(own, os.path.join(args.build, "lef"))
            areas[kit] = kit_area(kit, root)
        corners = {name: char.corner(name) for name in CORNERS}
        subjects_of(args.build, root)
        version = ngspice_version()
        start = time.monotonic()
        # the longest waits first, so that two processes end together
        order = sorted(CORNERS, key=lambda name: -corners[name].wait)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {name: pool.submit(compare_corner, corners[name], args.build, root) for name in order}
            found = {name: future.result() for name, future in futures.items()}
        results = [found[name] for name in CORNERS]
        seconds = time.monotonic() - start
        os.makedirs(os.path.join(args.build, "kit"), exist_ok=True)
        with open(os.path.join(args.build, "kit", "results.json"), "w") as f:
            json.dump(results, f, indent=1, sort_keys=True)
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        command = "python3 -m egmull.kitcmp" + (f" -j {args.jobs}" if args.jobs != 2 else "")
        text = report(results, areas, command, when, version, args.jobs, seconds)
        with open(args.out, "w") as f:
            f.write(text)
    except (CompareError, char.CharError, cdl.CdlError, liberty.LibertyError, logic.LogicError, OSError) as e:
        print(f"egmull.kitcmp: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
