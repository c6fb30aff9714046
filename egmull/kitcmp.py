import argparse
import datetime
import json
import os
import re
import subprocess
import sys

from . import char, liberty, logic

CORNERS = ("tt_025C_1v80", "tt_025C_0v50")
LOAD_FF = 20.0
STEP = (1.0,)                      # the corner's transition scale, the middle of its tables
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
C_ELEMENT = logic.CELLS["egmull__c2_1"]

# PAIRS
# maj3_1 with its output fed back to C is a C-element: X = AB + AX + BX.
PAIRS = (
    ("egmull__inv_1", "sky130_fd_sc_hd__inv_1", {}),
    ("egmull__c2_1", "sky130_fd_sc_hd__maj3_1", {"C": "X"}),
)
KIT_LOGIC = {
    "sky130_fd_sc_hd__inv_1": logic.Logic(inputs=("A",), output="Y", function="!A"),
    "sky130_fd_sc_hd__maj3_1": logic.Logic(inputs=("A", "B"), output="X", state="IQ", table=C_ELEMENT.table),
}


class CompareError(Exception):
    pass


def kit_subject(cell, tied, tag, build="build"):
    netlist = os.path.join(build, "extracted", f"{cell}.spice")
    ports = char.subckt_ports(netlist, cell)
    expected = set(KIT_LOGIC[cell].inputs) | {KIT_LOGIC[cell].output} | set(tied) | {"VPWR", "VGND", "VPB", "VNB"}
    if set(ports) != expected:
        raise CompareError(f"{cell}: {netlist} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    return char.Subject(cell, netlist, ports, KIT_LOGIC[cell], tied=dict(tied), tag=tag)


def kit_area(cell, root):
    path = os.path.join(root, KIT_LEF)
    text = open(path).read()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise CompareError(f"{cell}: no SIZE in {path}")
    return float(match.group(1)) * float(match.group(2))


# ONE CORNER
def summary(cell_data, vdd):
    """Delay and slew of each output edge, energy per transition and mean leakage."""
    result = {}
    for arc in cell_data["arcs"]:
        edge = arc["output_edge"]
        entry = result.setdefault(edge, {"delay": [], "slew": [], "energy": []})
        entry["delay"].append(arc["delay"][0][0])
        entry["slew"].append(arc["slew"][0][0])
        entry["energy"].append(arc["energy"][0][0])
    figures = {}
    for edge, entry in result.items():
        figures[f"delay_{edge}"] = max(entry["delay"])
        figures[f"slew_{edge}"] = max(entry["slew"])
        figures[f"energy_{edge}"] = max(entry["energy"])
    leakages = [item["power"] for item in cell_data["leakage"]]
    figures["leakage"] = sum(leakages) / len(leakages)
    return figures


def compare_corner(corner, build="build", root=None):
    root = root or os.environ.get("PDK_ROOT", "")
    subjects = []
    for number, (own, kit, tied) in enumerate(PAIRS):
        subjects.append(char.own_subject(own, netlist=os.path.join(build, "extracted", f"{own}.spice"),
                                         tag=f"o{number}"))
        subjects.append(kit_subject(kit, tied, f"k{number}", build))
    run_dir = os.path.join(build, "run", "kit", corner.name)
    point_list, leakages = [], []
    for subject in subjects:
        point_list += char.points(subject, corner, STEP, (LOAD_FF,))
    for index, point in enumerate(point_list):
        point.index = index
    for subject in subjects:
        leakages += [(subject, vector, state) for vector, state in logic.stable_states(subject.logic)]
    text = char.run_deck(char.deck(subjects, corner, point_list, leakages, root), corner, run_dir)
    results = {}
    for subject in subjects:
        own_points = [point for point in point_list if point.subject is subject]
        own_leakages = [item for item in leakages if item[0] is subject]
        try:
            found_points, found_leakage = read_subject(text, corner, point_list, own_points, leakages, own_leakages)
            data = char.tables([subject], corner, own_points, found_points, own_leakages, found_leakage,
                               STEP, (LOAD_FF,))
            results[subject.cell] = {"figures": summary(data["cells"][subject.cell], corner.vdd)}
        except char.CharError as e:
            results[subject.cell] = {"error": str(e), "waited": corner.wait}
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "transitions": {edge: corner.transitions(edge, STEP)[0] for edge in ("rise", "fall")},
            "load": LOAD_FF * 1e-15, "cells": results}


def read_subject(text, corner, point_list, own_points, leakages, own_leakages):
    """One subject's lines of a shared log, indexed as the tables expect."""
    keep = []
    wanted_points = {point.index for point in own_points}
    wanted_leakage = {leakages.index(item) for item in own_leakages}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "point" and words[1].isdigit() and int(words[1]) not in wanted_points:
            continue
        if len(words) >= 2 and words[0] == "leakage" and words[1].isdigit() and int(words[1]) not in wanted_leakage:
            continue
        keep.append(line)
    found_points, found_leakage = {}, {}
    text = "\n".join(keep)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "point" and words[1].isdigit():
            index = int(words[1])
            what = f"{corner.name} point {index} ({point_list[index].label()})"
            found_points[index] = char.parse_fields(line, char.POINT_FIELDS, what)
        elif len(words) >= 2 and words[0] == "leakage" and words[1].isdigit():
            index = int(words[1])
            subject, vector, state = leakages[index]
            what = f"{corner.name} leakage {index} ({subject.cell} {vector} state {state})"
            found_leakage[own_leakages.index(leakages[index])] = char.parse_fields(line, char.LEAKAGE_FIELDS, what)
    for point in own_points:
        if point.index not in found_points:
            raise char.CharError(f"{corner.name} point {point.index} ({point.label()}): no result in the log")
    for index, item in enumerate(own_leakages):
        if index not in found_leakage:
            raise char.CharError(f"{corner.name} leakage of {item[0].cell} {item[1]}: no result in the log")
    return found_points, found_leakage


# REPORT
def ngspice_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", text)
    return match.group(1) if match else "unknown"


def scaled(value, unit):
    return f"{value / unit:.4g}"


def report(results, areas, command, when, version):
    lines = [
        "# egmull cells beside the kit's",
        "",
        f"Generated by `{command}` on {when} (ngspice {version}); do not edit.",
        "",
        "Each cell is simulated from its extracted netlist (`signoff extract`) by the characteriser",
        "of the Liberty views, in one ngspice process a corner, with the kit's device models and",
        "gmin = 1e-15 S. The input is a straight ramp whose 20 to 80 % time is the corner's",
        "transition scale of that edge, and the load is 20 fF. Delays are taken at half the supply",
        "and slews from 20 to 80 %. Energy is the supplies' energy for one output edge, less leakage",
        "and, on a rising edge, the load's CV^2. Leakage is the mean over the cell's stable states.",
        "sky130_fd_sc_hd__maj3_1 is wired with its output X fed back to C, which makes it a",
        "C-element. Each figure is the larger over the cell's inputs (A or B), and where an",
        "input moves the output in more than one side state, the slowest is taken.",
        "signoff does not simulate these figures again, so each kind (leakage, energy, delay and",
        "slew) is compared at one point with a second simulation of its own deck",
        '(`python3 -m egmull.charcheck`, section "Checks of the figures" of "Liberty views").',
        "",
    ]
    for result in results:
        vdd = result["vdd"]
        unit, name = (1e-12, "ps") if vdd > 1 else (1e-9, "ns")
        lines += [f"## {result['corner']}", "",
                  f"Input transitions: {scaled(result['transitions']['rise'], unit)} {name} rising, "
                  f"{scaled(result['transitions']['fall'], unit)} {name} falling.", "",
                  f"| cell | area um2 | rise delay {name} | fall delay {name} | rise slew {name} | "
                  f"fall slew {name} | energy rise fJ | energy fall fJ | leakage pW |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for own, kit, _ in PAIRS:
            for cell in (own, kit):
                entry = result["cells"][cell]
                if "error" in entry:
                    lines.append(f"| {cell} | {areas[cell]:.3f} | does not switch within "
                                 f"{entry['waited'] * 1e6:.4g} us | | | | | | |")
                    continue
                f = entry["figures"]
                lines.append(f"| {cell} | {areas[cell]:.3f} | {scaled(f['delay_rise'], unit)} | "
                             f"{scaled(f['delay_fall'], unit)} | {scaled(f['slew_rise'], unit)} | "
                             f"{scaled(f['slew_fall'], unit)} | {scaled(f['energy_rise'], 1e-15)} | "
                             f"{scaled(f['energy_fall'], 1e-15)} | {scaled(f['leakage'], 1e-12)} |")
        lines.append("")
    failures = [(result["corner"], cell, entry["error"]) for result in results
                for cell, entry in result["cells"].items() if "error" in entry]
    if failures:
        lines += ["## Cells that did not switch", ""]
        for corner, cell, error in failures:
            lines.append(f"- {cell} at {corner}: {error}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egmull.kitcmp",
                                 description="Run inv_1 and c2_1 beside the kit's inv_1 and maj3_1 and write the report.")
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="reports/kit-comparison.md")
    args = ap.parse_args(argv)
    root = os.environ.get("PDK_ROOT", "")
    try:
        if not root:
            raise CompareError("PDK_ROOT is not set")
        results = [compare_corner(char.corner(name), args.build, root) for name in CORNERS]
        areas = {}
        for own, kit, _ in PAIRS:
            areas[own] = liberty.cell_area(own, os.path.join(args.build, "lef"))
            areas[kit] = kit_area(kit, root)
        os.makedirs(os.path.join(args.build, "kit"), exist_ok=True)
        with open(os.path.join(args.build, "kit", "results.json"), "w") as f:
            json.dump(results, f, indent=1, sort_keys=True)
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        text = report(results, areas, "python3 -m egmull.kitcmp", when, ngspice_version())
        with open(args.out, "w") as f:
            f.write(text)
    except (CompareError, char.CharError, liberty.LibertyError, logic.LogicError, OSError) as e:
        print(f"egmull.kitcmp: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
