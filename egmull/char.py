import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import cdl, liberty, logic

LIMITS = "signoff/egmull.limits.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
GMIN = 1e-15

# TABLE INDICES
# Input transitions are 20-80 % times, so a straight ramp spans 1/0.6 of one.
# Loads are the same at every corner: a cell drives the same wires at each.
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
LOADS_FF = (1.0, 3.0, 8.0, 20.0, 50.0)
EDGES = ("rise", "fall")
WAIT_TOPS = 80                    # longest wait for an edge, in the corner's slowest input transition

# At tt the two edges lie close, and each has a scale near the cells' own
# output transitions into 20 fF.
TRANSITION_STEPS = (0.2, 0.5, 1.0, 2.0, 5.0)
SCALES_NS = {                     # (rising inputs, falling inputs)
    "tt_025C_1v80": (0.1, 0.1),
    "tt_025C_0v50": (150.0, 120.0),
}

# ONE INDEX FOR BOTH EDGES
# At ss, sf and fs the edges lie up to three decades apart, so one index,
# even in log, serves both, and max_transition is its top.  Each bottom is the
# fastest edge the cells drive there from their own edges (the closure of
# `python3 -m egmull.edges` over inv_1, inv_2, buf_2 and c2_1), and must be
# measured again when a cell changes.
SS_BOTTOM_NS = 1050.0             # inv_2's fall into 1 fF, 1081 ns from its own rise (1643 ns)
SF_BOTTOM_NS = 560.0              # inv_2's fall into 1 fF, 563.0 ns from buf_2's rise (3879 ns)
FS_BOTTOM_NS = 2.7                # inv_2's rise into 1 fF, 2.785 ns from c2_1's fall (7.244 ns)
SHARED_POINTS = 7                 # neighbours about 2.5 apart at sf and fs, as at tt
SHARED_INDEX_NS = {               # (bottom, top)
    "ss_n40C_0v50": (SS_BOTTOM_NS, 75000.0),
    "sf_n40C_0v50": (SF_BOTTOM_NS, 200000.0),
    "fs_125C_0v50": (FS_BOTTOM_NS, 700.0),
}

# TMAX is a twentieth of the smallest of the input transition, the output
# transition and the delay, read from a first run with a coarse step.  A
# delay under a quarter of the output transition counts as that quarter,
# because with a slow input it can pass through zero.  The first run's
# figures are estimates, so the second takes a further margin of 1.5.
TMAX_SHARE = 20
TMAX_MARGIN = 1.5
COARSE_STEPS = 500


class CharError(Exception):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def shared(self):
        return self.name in SHARED_INDEX_NS

    @property
    def scales(self):
        if self.name not in SCALES_NS:
            raise CharError(f"{self.name}: no transition scale is stated for this corner")
        return tuple(value * 1e-9 for value in SCALES_NS[self.name])

    def transitions(self, edge, steps=None):
        if self.shared:
            if steps is not None:
                raise CharError(f"{self.name}: one index serves both edges here, so it takes no steps of a scale")
            bottom, top = SHARED_INDEX_NS[self.name]
            count = SHARED_POINTS - 1
            return tuple(bottom * 1e-9 * (top / bottom) ** (k / count) for k in range(count + 1))
        scale = self.scales[0 if edge == "rise" else 1]
        return tuple(step * scale for step in (steps or TRANSITION_STEPS))

    def index(self, steps=None):
        return {edge: self.transitions(edge, steps) for edge in EDGES}

    @property
    def wait(self):
        return WAIT_TOPS * max(max(transitions) for transitions in self.index().values())


def corners(path=LIMITS):
    with open(path, "rb") as f:
        data = tomllib.load(f)
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]


def corner(name, path=LIMITS):
    for item in corners(path):
        if item.name == name:
            return item
    raise CharError(f"{name}: no such corner in {path}")


# CELLS UNDER TEST
@dataclass
class Subject:
    """A cell wired for characterisation: its netlist, ports and logic."""
    cell: str
    netlist: str
    ports: tuple
    logic: logic.Logic
    tied: dict = field(default_factory=dict)      # port -> pin it is wired to (a fed-back output)
    tag: str = ""

    def net(self, port):
        port = self.tied.get(port, port)
        if port in ("VPWR", "VPB"):
            return f"{self.tag}_vdd"
        if port in ("VGND", "VNB"):
            return "0"
        return f"{self.tag}_{port.lower()}"


def subckt_ports(path, cell):
    try:
        text = open(path).read()
    except OSError as e:
        raise CharError(f"{cell}: cannot read its netlist {path}: {e.strerror}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"{cell}: {path} holds no subcircuit {cell}")
    return tuple(match.group(1).split())


def own_subject(cell, netlist=None, schematic=None, tag="c"):
    netlist = netlist or f"build/extracted/{cell}.spice"
    schematic = schematic or os.path.join("cells", cell, f"{cell}.cdl")
    ports = subckt_ports(netlist, cell)
    expected = tuple(cdl.read(schematic).ports)
    if ports != expected:
        raise CharError(f"{cell}: {netlist} has ports {' '.join(ports)}, "
                        f"but the schematic's order is {' '.join(expected)}")
    return Subject(cell, netlist, ports, logic.logic(cell), tag=tag)


# POINTS
@dataclass
class Point:
    index: int
    subject: Subject
    arc: logic.Arc
    transition: float             # 20-80 % time of the input edge, s
    load: float                   # F
    grid: tuple                   # (transition index, load index)

    def label(self):
        return (f"{self.subject.cell} {self.arc.name()} transition {self.transition:.4g} s "
                f"load {self.load:.4g} F")


def points(subject, corner_, steps=None, loads_ff=LOADS_FF, transitions=None):
    transitions = transitions or corner_.index(steps)
    result = []
    for arc in logic.arcs(subject.logic):
        for i, transition in enumerate(transitions[arc.pin_edge]):
            for j, load in enumerate(loads_ff):
                result.append(Point(0, subject, arc, transition, load * 1e-15, (i, j)))
    return result


# DECK
def number(value):
    return f"{value:.6g}"


def harness(subject, load=20e-15):
    tag, cell_logic = subject.tag, subject.logic
    lines = [f"* {subject.cell}",
             f"V{tag}_vdd {tag}_vdd 0 {{vdd}}"]
    for pin in cell_logic.inputs:
        p = f"{tag}_{pin.lower()}"
        lines.append(f".param {p}_b=0 {p}_a=0")
        lines.append(f"V{p} {p} 0 PWL(0 {{{p}_b}} {{{tag}_t0}} {{{p}_b}} {{{tag}_t0 + {tag}_ramp}} {{{p}_a}})")
    lines.append(f".param {tag}_t0=1e-9 {tag}_ramp=1e-9 {tag}_cl={number(load)} {tag}_q=0")
    nets = " ".join(subject.net(port) for port in subject.ports)
    lines.append(f"X{tag} {nets} {subject.cell}")

    # Constant outputs take no load and no nodeset: only their operating point is run.
    if cell_logic.output:
        out = f"{tag}_{cell_logic.output.lower()}"
        lines.append(f"C{tag}_load {out} 0 {{{tag}_cl}}")
        lines.append(f".nodeset v({out})={{{tag}_q*vdd}}")
    saves = [f"v({tag}_{pin.lower()})" for pin in cell_logic.inputs]
    saves += [f"v({tag}_{pin.lower()})" for pin in cell_logic.outputs]
    saves += [f"i(V{tag}_vdd)"] + [f"i(V{tag}_{pin.lower()})" for pin in cell_logic.inputs]
    lines.append(".save " + " ".join(saves))
    return lines


def alter_lines(subject, vector_before, vector_after, state, vdd, t0=None, ramp=None, load=None):
    tag = subject.tag
    lines = []
    for pin in subject.logic.inputs:
        p = f"{tag}_{pin.lower()}"
        lines.append(f"alterparam {p}_b={number(vector_before[pin] * vdd)}")
        lines.append(f"alterparam {p}_a={number(vector_after[pin] * vdd)}")
    if state is not None:
        lines.append(f"alterparam {tag}_q={state}")
    if t0 is not None:
        lines.append(f"alterparam {tag}_t0={number(t0)}")
        lines.append(f"alterparam {tag}_ramp={number(ramp)}")
        lines.append(f"alterparam {tag}_cl={number(load)}")
    lines.append("reset")
    return lines


def point_lines(point, corner_):
    subject, arc = point.subject, point.arc
    tag, vdd = subject.tag, corner_.vdd
    ramp = point.transition / (SLEW_HIGH - SLEW_LOW)
    t0 = max(ramp, 1e-12)
    stop1 = t0 + ramp + corner_.wait
    tmax1 = stop1 / COARSE_STEPS
    pin = f"v({tag}_{arc.pin.lower()})"
    out = f"v({tag}_{subject.logic.output.lower()})"
    pedge, oedge = arc.pin_edge, arc.output_edge
    low, high = (SLEW_LOW, SLEW_HIGH) if oedge == "rise" else (SLEW_HIGH, SLEW_LOW)
    before = arc.before
    after = arc.after
    state = arc.state if arc.state is not None else logic.output(subject.logic, before)
    lines = [f"* point {point.index}: {point.label()}", "unset tmv stv d1v s1v"]
    lines += alter_lines(subject, before, after, state, vdd, t0, ramp, point.load)
    delay = f"trig {pin} val={number(vdd / 2)} {pedge}=1 targ {out} val={number(vdd / 2)} {oedge}=1"
    slew = (f"trig {out} val={number(low * vdd)} td={number(t0)} {oedge}=1 "
            f"targ {out} val={number(high * vdd)} td={number(t0)} {oedge}=1")
    lines += [
        f"tran {number(tmax1)} {number(stop1)} 0 {number(tmax1)}",
        f"meas tran d1 {delay}",
        f"meas tran s1 {slew}",
        "let ad = abs(d1)",
        "let qs = s1/4",
        "let de = (ad + qs + abs(ad - qs))/2",
        f"let tr = {number(point.transition)}",
        "let m1 = (tr + de - abs(tr - de))/2",
        "let m2 = (m1 + s1 - abs(m1 - s1))/2",
        f"let tm = m2/{TMAX_SHARE}/{TMAX_MARGIN}",
        f"let st = {number(t0 + ramp)} + (d1 + abs(d1))/2 + 6*s1",
        "set tmv = $&tm",
        "set stv = $&st",
        "set d1v = $&d1",
        "set s1v = $&s1",
        "tran $tmv $stv 0 $tmv",
    ]
    measures = [
        f"meas tran d {delay}",
        f"meas tran s {slew}",
        f"meas tran q integ i(V{tag}_vdd)",
        f"meas tran qin integ i(V{tag}_{arc.pin.lower()})",
        f"let iv = i(V{tag}_vdd)",
        "let ia = iv[0]",
    ]
    # A third run where the second's own figures ask for a finer step
    lines += measures
    lines += [
        f"let tr = {number(point.transition)}",
        "let ad = abs(d)",
        "let qs = s/4",
        "let de = (ad + qs + abs(ad - qs))/2",
        "let m1 = (tr + de - abs(tr - de))/2",
        "let m2 = (m1 + s - abs(m1 - s))/2",
        f"let tn = m2/{TMAX_SHARE}",
        "let tu = $tmv",
        "if tu > tn",
        f"let tm = tn/{TMAX_MARGIN}",
        "set tmv = $&tm",
        "tran $tmv $stv 0 $tmv",
    ] + measures + [
        "end",
        f'echo "point {point.index} d=$&d s=$&s q=$&q qin=$&qin ia=$&ia '
        'tm=$tmv st=$stv d1=$d1v s1=$s1v"',
        "destroy all",
    ]
    return lines


def fixed_point_lines(point, corner_, tmax, stop):
    """One run with a stated TMAX and STOP, to check a point's own."""
    subject, arc = point.subject, point.arc
    tag, vdd = subject.tag, corner_.vdd
    ramp = point.transition / (SLEW_HIGH - SLEW_LOW)
    t0 = max(ramp, 1e-12)
    pin = f"v({tag}_{arc.pin.lower()})"
    out = f"v({tag}_{subject.logic.output.lower()})"
    pedge, oedge = arc.pin_edge, arc.output_edge
    low, high = (SLEW_LOW, SLEW_HIGH) if oedge == "rise" else (SLEW_HIGH, SLEW_LOW)
    state = arc.state if arc.state is not None else logic.output(subject.logic, arc.before)
    lines = [f"* point {point.index}: {point.label()}, TMAX {tmax:.4g} s"]
    lines += alter_lines(subject, arc.before, arc.after, state, vdd, t0, ramp, point.load)
    lines += [
        f"tran {number(tmax)} {number(stop)} 0 {number(tmax)}",
        f"meas tran d trig {pin} val={number(vdd / 2)} {pedge}=1 targ {out} val={number(vdd / 2)} {oedge}=1",
        f"meas tran s trig {out} val={number(low * vdd)} td={number(t0)} {oedge}=1 "
        f"targ {out} val={number(high * vdd)} td={number(t0)} {oedge}=1",
        f'echo "fixed {point.index} d=$&d s=$&s"',
        "destroy all",
    ]
    return lines


def leakage_fields(cell_logic):
    """The figures of a leakage line: the supply current, then each output's level (v for a switching one)."""
    return ("i",) + tuple("v" if pin == cell_logic.output else f"v_{pin.lower()}" for pin in cell_logic.outputs)


def leakage_lines(index, subject, vector, state, vdd):
    tag = subject.tag
    lines = [f"* leakage {index}: {subject.cell} {vector} state {state}"]
    lines += alter_lines(subject, vector, vector, state, vdd)
    lines += ["op", f"let il = i(V{tag}_vdd)"]
    fields = ["i=$&il"]
    for k, (name, pin) in enumerate(zip(leakage_fields(subject.logic)[1:], subject.logic.outputs)):
        lines.append(f"let vo{k} = v({tag}_{pin.lower()})")
        fields.append(f"{name}=$&vo{k}")
    lines += [f'echo "leakage {index} {" ".join(fields)}"',
              "destroy all"]
    return lines


def netlist_hash(path):
    try:
        with open(path, "rb") as f:
            return hashlib.sha256(f.read()).hexdigest()
    except OSError as e:
        raise CharError(f"cannot read the netlist {path}: {e.strerror}")


def deck_head(title, subjects, corner_, root):
    """Title, models, corner and each subject's netlist with its hash."""
    lines = [title,
             f".lib {os.path.join(root, MODELS)} {corner_.process}",
             f".temp {number(corner_.temp)}",
             f".param vdd={number(corner_.vdd)}",
             f".options gmin={GMIN:g}"]
    for subject in subjects:
        lines.append(f".include {os.path.abspath(subject.netlist)}")
        lines.append(f"* {subject.cell} netlist sha256 {netlist_hash(subject.netlist)}")
    return lines


def deck(subjects, corner_, point_list, leakages, root, fixed=None):
    lines = deck_head(f"egmull characterisation at {corner_.name}", subjects, corner_, root)
    for subject in subjects:
        lines += harness(subject)
    lines += [".control", "set num_threads=1"]
    for point in point_list:
        if fixed:
            lines += fixed_point_lines(point, corner_, *fixed[point.index])
        else:
            lines += point_lines(point, corner_)
    for index, (subject, vector, state) in enumerate(leakages):
        lines += leakage_lines(index, subject, vector, state, corner_.vdd)
    lines += ['echo "done"', ".endc", ".end", ""]
    return "\n".join(lines)


# LOG
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)
POINT_FIELDS = ("d", "s", "q", "qin", "ia", "tm", "st", "d1", "s1")


def parse_fields(line, names, what):
    words = line.split()[2:]
    pairs = [word.split("=", 1) for word in words]
    keys = [pair[0] for pair in pairs]
    if keys != list(names) or any(len(pair) != 2 for pair in pairs):
        raise CharError(f"{what}: garbled line '{line.strip()}'")
    values = {}
    for key, text in pairs:
        if not text:
            raise CharError(f"{what}: the measure {key} is missing (ngspice did not measure it)")
        try:
            value = float(text)
        except ValueError:
            raise CharError(f"{what}: the measure {key} reads '{text}'")
        if not math.isfinite(value):
            raise CharError(f"{what}: the measure {key} reads '{text}'")
        values[key] = value
    return values


def log_results(text, corner_name, point_list, leakages):
    """Each point's and leakage state's figures as the log gives them.

    A line whose measures are missing or unreadable, or that follows a
    stopped transient, is kept as its CharError, so that each cell of a
    shared deck can be judged alone (`require`).
    """
    found_points, found_leakage = {}, {}
    stopped = False
    for line in text.splitlines():
        words = line.split()
        # ngspice exits with 0 after a transient stops on a too small step,
        # and the next point line may still carry figures of the cut run.
        if ABORTED.search(line):
            stopped = True
            continue
        if len(words) < 2 or words[0] not in ("point", "leakage"):
            continue
        if not words[1].isdigit():
            raise CharError(f"{corner_name}: garbled line '{line.strip()}'")
        index = int(words[1])
        if words[0] == "point":
            if index >= len(point_list):
                raise CharError(f"{corner_name}: the log names point {index}, which the deck has not")
            what, names, found = f"{corner_name} point {index} ({point_list[index].label()})", POINT_FIELDS, found_points
        else:
            if index >= len(leakages):
                raise CharError(f"{corner_name}: the log names leakage state {index}, which the deck has not")
            subject, vector, state = leakages[index]
            what = f"{corner_name} leakage {index} ({subject.cell} {vector} state {state})"
            names, found = leakage_fields(subject.logic), found_leakage
        if stopped:
            found[index] = CharError(f"{what}: a transient stopped early (timestep too small)")
            continue
        try:
            found[index] = parse_fields(line, names, what)
        except CharError as e:
            found[index] = e
    return found_points, found_leakage


def require(found_points, found_leakage, corner_name, point_list, leakage_items):
    """Raise the first missing or broken result of these points and (index, leakage) items."""
    for point in point_list:
        values = found_points.get(point.index)
        if values is None:
            raise CharError(f"{corner_name} point {point.index} ({point.label()}): no result in the log")
        if isinstance(values, CharError):
            raise values
    for index, (subject, vector, state) in leakage_items:
        values = found_leakage.get(index)
        if values is None:
            raise CharError(f"{corner_name} leakage {index} ({subject.cell} {vector} state {state}): "
                            "no result in the log")
        if isinstance(values, CharError):
            raise values


def require_end(text, corner_name):
    if not re.search(r"^done\s*$", text, re.MULTILINE):
        raise CharError(f"{corner_name}: the log ends before the deck's last line")


def read_log(text, corner_name, point_list, leakages):
    """Each point's and leakage state's figures, or CharError naming the first that is missing."""
    found_points, found_leakage = log_results(text, corner_name, point_list, leakages)
    require(found_points, found_leakage, corner_name, point_list, list(enumerate(leakages)))
    require_end(text, corner_name)
    return found_points, found_leakage


def tmax_needed(transition, delay, slew):
    expected = max(abs(delay), slew / 4)
    return min(transition, expected, slew) / TMAX_SHARE


# RESULTS
def check_point(point, values, corner_name):
    what = f"{corner_name} point {point.index} ({point.label()})"
    if values["s"] <= 0:
        raise CharError(f"{what}: output transition {values['s']:g} s is not positive")
    need = tmax_needed(point.transition, values["d"], values["s"])
    if values["tm"] > need * 1.0001:
        raise CharError(f"{what}: TMAX {values['tm']:.4g} s exceeds {need:.4g} s, a twentieth of "
                        "the smallest of the input transition, the delay and the output transition")
    return values


def energy(point, values, vdd, leak_before, leak_after):
    """Internal energy of the edge: the supply's, less leakage and the load's CV^2 when it charges it.

    The leakage of the state before the edge counts until the input is half
    way, and that of the state after from then on.
    """
    ramp = point.transition / (SLEW_HIGH - SLEW_LOW)
    t0 = max(ramp, 1e-12)
    supplied = -(values["q"] - values["ia"] * t0) * vdd
    halfway = t0 + ramp / 2
    result = supplied - leak_before * (halfway - t0) - leak_after * (values["st"] - halfway)
    if point.arc.output_edge == "rise":
        result -= point.load * vdd * vdd
    return result


def run_ngspice(text, run_dir, what, name="char", program="ngspice"):
    """One ngspice process on one thread, in its own folder; the log's text."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, f"{name}.sp"), "w") as f:
        f.write(text)
    log_path = os.path.join(run_dir, f"{name}.log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run([program, "-b", f"{name}.sp"], cwd=run_dir, stdout=log,
                                  stderr=subprocess.STDOUT, env=env)
    except OSError as e:
        raise CharError(f"{what}: cannot run {program}: {e.strerror}")
    if proc.returncode != 0:
        raise CharError(f"{what}: ngspice exited with {proc.returncode}; see {log_path}")
    return open(log_path, errors="replace").read()


def run_deck(text, corner_, run_dir):
    return run_ngspice(text, run_dir, corner_.name)


def characterise(subjects, corner_, run_dir, root=None, log_text=None, steps=None, loads_ff=LOADS_FF,
                 transitions=None, stored_deck=None):
    """Run one corner's deck (or read log_text) and return the tables of every subject.

    transitions, {edge: input transitions in s}, replaces the corner's own index.
    A log read again must come with the deck that made it (stored_deck), which
    must be the deck this run would write.
    """
    root = root or os.environ.get("PDK_ROOT", "")
    transitions = transitions or corner_.index(steps)
    point_list = []
    for subject in subjects:
        point_list += points(subject, corner_, loads_ff=loads_ff, transitions=transitions)
    for index, point in enumerate(point_list):
        point.index = index
    leakages = [(subject, vector, state) for subject in subjects
                for vector, state in logic.stable_states(subject.logic)]
    if log_text is None:
        log_text = run_deck(deck(subjects, corner_, point_list, leakages, root), corner_, run_dir)
    elif stored_deck is not None and stored_deck != deck(subjects, corner_, point_list, leakages, root):
        names = " ".join(subject.cell for subject in subjects)
        raise CharError(f"{corner_.name}: the deck in {run_dir} is not the one this run would write for "
                        f"{names} (another index, cell or netlist); run again without --reread")
    found_points, found_leakage = read_log(log_text, corner_.name, point_list, leakages)
    return tables(subjects, corner_, point_list, found_points, leakages, found_leakage, loads_ff=loads_ff,
                  transitions=transitions)


def tables(subjects, corner_, point_list, found_points, leakages, found_leakage, steps=None, loads_ff=LOADS_FF,
           transitions=None):
    transitions = transitions or corner_.index(steps)
    count = len(transitions["rise"])
    if len(transitions["fall"]) != count:
        raise CharError(f"{corner_.name}: the rising and falling indices have {count} and "
                        f"{len(transitions['fall'])} points")
    result = {"corner": corner_.name, "process": corner_.process, "vdd": corner_.vdd,
              "temp": corner_.temp, "loads": [load * 1e-15 for load in loads_ff],
              "transitions": {edge: list(transitions[edge]) for edge in EDGES},
              "cells": {}}
    middle = (count // 2, len(loads_ff) // 2)
    for subject in subjects:
        cell = {"arcs": [], "leakage": [], "capacitance": {}}
        leak = {}
        for index, (owner, vector, state) in enumerate(leakages):
            if owner is not subject:
                continue
            values = found_leakage[index]
            levels = dict(subject.logic.constants) if state is None else {subject.logic.output: state}
            for name, pin in zip(leakage_fields(subject.logic)[1:], subject.logic.outputs):
                if (values[name] > corner_.vdd / 2) != bool(levels[pin]):
                    what = "the output" if pin == subject.logic.output else pin
                    raise CharError(f"{corner_.name} leakage {index} ({subject.cell} {vector} state {state}): "
                                    f"{what} settled at {values[name]:.4g} V")
            power = -values["i"] * corner_.vdd
            cell["leakage"].append({"vector": vector, "state": state, "power": power})
            leak[(tuple(sorted(vector.items())), state)] = power
        groups = {}
        for point in point_list:
            if point.subject is not subject:
                continue
            values = check_point(point, found_points[point.index], corner_.name)
            key = (point.arc.pin, point.arc.when, point.arc.output_edge)
            groups.setdefault(key, {}).setdefault(point.grid, []).append((point, values))
        for (pin, when, output_edge), grid in sorted(groups.items()):
            size = (count, len(loads_ff))
            delay = [[0.0] * size[1] for _ in range(size[0])]
            slew = [[0.0] * size[1] for _ in range(size[0])]
            power = [[0.0] * size[1] for _ in range(size[0])]
            pin_edge = None
            for (i, j), measured in grid.items():
                chosen, _ = logic.slowest([((point, values), values["d"]) for point, values in measured])
                point, values = chosen
                pin_edge = point.arc.pin_edge
                delay[i][j] = values["d"]
                slew[i][j] = values["s"]
                arc = point.arc
                state_before = arc.state if arc.state is not None else logic.output(subject.logic, arc.before)
                state_after = 1 if arc.output_edge == "rise" else 0
                try:
                    leak_before = leak[(tuple(sorted(arc.before.items())), state_before)]
                    leak_after = leak[(tuple(sorted(arc.after.items())), state_after)]
                except KeyError as e:
                    raise CharError(f"{corner_.name}: {subject.cell} has no leakage state {e}")
                power[i][j] = energy(point, values, corner_.vdd, leak_before, leak_after)
                if (i, j) == middle:
                    charge = abs(values["qin"])     # the input is still before t0
                    cell["capacitance"].setdefault(pin, {})[pin_edge] = charge / corner_.vdd
            cell["arcs"].append({"pin": pin, "when": when, "pin_edge": pin_edge, "output_edge": output_edge,
                                 "transitions": list(transitions[pin_edge]),
                                 "delay": delay, "slew": slew, "energy": power})
        result["cells"][subject.cell] = cell
    return result


# RESET CONSTRAINTS
# The release of a clear pin is timed against the fall of each other input
# while the rest stand high: released early enough, the output rises and
# holds (recovery); released late enough, it stays low (removal).  A search
# halves the offset between the two 50 % points, so its result brackets the
# boundary, and the table takes the working end times CONSTRAINT_MARGIN.
# The recovery boundary is where the release's own delay has grown by
# PUSH_OUT, the removal boundary where the standing output moves by STAND of
# the swing.  The pulse width is the shortest high pulse of the clear pin
# that leaves a held 1 cleared.
#
# A timing tool applies the tables at any transition up to the pins'
# max_transition, linearly between their points and extrapolated past the
# last, and a slower clear pin leaves less of a pulse at full strength and
# releases the output later.  So each table's index runs from the bottom of
# the falling index through its middle to its top, the max_transition of
# every input, and the pulse width is a table over the clear pin's
# transition at those three points, as the kit's Liberty writes it for its
# reset pins.  Each further point adds a row and a column of searches to
# every recovery and removal table.  At fs_125C_0v50 both boundaries bend
# between the middle and the top, so that a line between them asks too
# little, and there recovery and removal take every point of the falling
# index.
#
# A release near the removal boundary leaves the state node at its saddle,
# from which it resolves either way over hundreds of microseconds at ss,
# -40 C.  With half the swing as the limit the boundary lay on that saddle,
# and ngspice's HSPICE-compatible mode, which signoff's runs take, moved it
# by about a tenth, as much as the margin.  A tenth of the swing keeps the
# boundary clear of the saddle.
#
# The tables have no load index, so each must hold at every load from the
# lightest of the tables to the output's max_capacitance.  A heavier load
# slows the output, so a release takes longer to reach the state node
# through the keeper legs, whose gates are on the output, and recovery is
# searched at max_capacitance.  A late release moves a light output
# furthest, so removal is searched at the lightest load.  The pulse width
# has no such order: a heavy output falls late under the pulse but also
# rises late after it, while the keeper legs go on clearing the state node
# (at ss_n40C_0v50 a pulse clears 50 fF sooner than 1 fF, at fs_125C_0v50
# later), so it is searched at both, and at each transition the longest of
# the searches on the held states is kept.
LIGHTEST_LOAD = 1e-15
EVERY_POINT = ("fs_125C_0v50",)   # corners whose recovery and removal take every point of the falling index
SCAN_POINTS = 8
RECOVERY_SCAN_POINTS = 24         # the window above the lowest boundary can be a tenth of the span
SEARCH_STEPS = 8
WIDEN_STEPS = 6                   # a search's working end may triple this many times
PUSH_OUT = 0.01
STAND = 0.1
CLEARED = 0.5                     # the highest an output may rise after a clearing pulse, in supplies
STAND_WAIT = 30                   # steps a removal run waits after the later edge
STAND_STEPS = 100                 # TMAX of a removal run, in steps
HELD = 0.9                        # an output that ends beyond this share of the swing has switched
PULSE_FLOOR = 1.05                # the shortest pulse tried, in ramps, so that it reaches the rail
PULSE_WAIT = 10                   # a pulse's run lasts this many edge delays after the clear pin falls
PULSE_STEPS = 100                 # TMAX of a pulse's run, in edge delays
UNMEASURED = 1e30                 # left in a measure's vector when ngspice cannot take it
CONSTRAINT_MARGIN = 1.1
CONSTRAINT_EDGE_STEPS = 5         # TMAX of a constraint run, in its faster edge's ramps
SEARCH_FIELDS = ("lo", "hi", "d0", "works", "fails", "tm")


@dataclass
class Search:
    index: int
    subject: Subject
    kind: str                     # recovery, removal or pulse
    related: str                  # the falling input (pulse: the clear pin)
    side: dict                    # levels of every input but the related and the clear pin
    related_transition: float     # s
    clear_transition: float       # s
    grid: tuple                   # (related index, clear index)
    load: float = LIGHTEST_LOAD   # F
    release: float = 0.0          # the clear pin's falling delay to the output at this load and transition, s

    def label(self):
        side = "".join(f"{pin}{level}" for pin, level in sorted(self.side.items()))
        return (f"{self.subject.cell} {self.kind} of {self.subject.logic.clear} against {self.related} "
                f"({side}), transitions {self.related_transition:.4g} s and {self.clear_transition:.4g} s, "
                f"load {self.load:.4g} F")


def pulse_index(corner_):
    """The bottom, the middle and the top of the falling index."""
    falling = corner_.transitions("fall")
    return (falling[0], falling[len(falling) // 2], falling[-1])


def constraint_index(corner_):
    """The recovery and removal tables' index of either pin."""
    return corner_.transitions("fall") if corner_.name in EVERY_POINT else pulse_index(corner_)


def check_index_top(subject, corner_, transitions):
    """CharError unless the falling index, where both constraint indices end, ends at each input's max_transition."""
    top = corner_.transitions("fall")[-1]
    for pin in subject.logic.inputs:
        limit = transitions[subject.cell, pin]
        if not math.isclose(limit, top, rel_tol=1e-9):
            raise CharError(f"{corner_.name}: {subject.cell} pin {pin}'s max_transition {limit:.4g} s is not the "
                            f"top of the constraint index, {top:.4g} s")


def held_vectors(cell_logic):
    """Vectors of the inputs but the clear pin that hold either state, with the clear pin low."""
    others = [pin for pin in cell_logic.inputs if pin != cell_logic.clear]
    found = []
    for vector in logic.vectors(others):
        full = dict(vector, **{cell_logic.clear: 0})
        if all(logic.next_state(cell_logic, full, state) == state for state in (0, 1)):
            found.append(vector)
    if not found:
        raise CharError("no input vector holds the state, so no pulse of the clear pin can be judged")
    return found


def searches(subject, corner_, heavy, releases):
    """Every search of the clear pin, with heavy the output's max_capacitance (F).

    releases maps each (load, transition) to the delay from the clear pin's
    fall at that transition to the output's rise (s), which a pulse too short
    to clear the cell takes to show.
    """
    cell_logic = subject.logic
    clear = cell_logic.clear
    if not clear:
        return []
    if not heavy >= LIGHTEST_LOAD:
        raise CharError(f"{corner_.name}: {subject.cell}'s max_capacitance {heavy:.4g} F lies under the "
                        "lightest load of the tables")
    index = constraint_index(corner_)
    result = []
    others = [pin for pin in cell_logic.inputs if pin != clear]
    for pin in others:
        side = {other: 1 for other in others if other != pin}
        for i, related in enumerate(index):
            for j, released in enumerate(index):
                result.append(Search(0, subject, "recovery", pin, side, related, released, (i, j), heavy))
                result.append(Search(0, subject, "removal", pin, side, related, released, (i, j), LIGHTEST_LOAD))
    loads = sorted({LIGHTEST_LOAD, heavy})
    widths = pulse_index(corner_)
    for load in loads:
        for transition in widths:
            if (load, transition) not in releases:
                raise CharError(f"{corner_.name}: {subject.cell} has no release delay at {load:.4g} F and "
                                f"{transition:.4g} s for its pulse")
    for vector in held_vectors(cell_logic):
        for k, transition in enumerate(widths):
            for load in loads:
                result.append(Search(0, subject, "pulse", clear, vector, transition, transition, (k, 0), load,
                                     releases[load, transition]))
    return result


def constraint_harness(subject):
    """Each input with its own edge time, ramp and pulse width, and a load that each search sets."""
    tag, cell_logic = subject.tag, subject.logic
    lines = [f"* {subject.cell}", f"V{tag}_vdd {tag}_vdd 0 {{vdd}}"]
    for pin in cell_logic.inputs:
        p = f"{tag}_{pin.lower()}"
        lines.append(f".param {p}_b=0 {p}_a=0 {p}_t=1e-9 {p}_ramp=1e-9 {p}_w=1")
        lines.append(f"V{p} {p} 0 PWL(0 {{{p}_b}} {{{p}_t}} {{{p}_b}} {{{p}_t + {p}_ramp}} {{{p}_a}} "
                     f"{{{p}_t + {p}_w}} {{{p}_a}} {{{p}_t + {p}_w + {p}_ramp}} {{{p}_b}})")
    lines.append(f".param {tag}_q=0")
    nets = " ".join(subject.net(port) for port in subject.ports)
    lines.append(f"X{tag} {nets} {subject.cell}")
    out = f"{tag}_{cell_logic.output.lower()}"
    lines.append(f".param {tag}_load={number(LIGHTEST_LOAD)}")
    lines.append(f"C{tag}_load {out} 0 {{{tag}_load}}")
    lines.append(f".nodeset v({out})={{{tag}_q*vdd}}")
    lines.append(".save " + " ".join(f"v({tag}_{pin.lower()})" for pin in cell_logic.inputs + (cell_logic.output,)))
    return lines


def run_lines(times, checks, tmax="tm"):
    """One transient: its times in the const plot, then checks in its own plot that leave ok in the const plot.

    A vector made after tran lives in that run's plot, which destroy removes,
    so the verdict crosses over as a variable.
    """
    return (["setplot const"] + times + ["reset", f"tran $&{tmax} $&stop 0 $&{tmax}"] + checks
            + ['set okv = "$&okq"', "destroy all", "setplot const", "let ok = $okv"])


def search_lines(search, corner_):
    """ngspice control lines of one search; its last line echoes the bracket."""
    subject, tag, vdd = search.subject, search.subject.tag, corner_.vdd
    c = f"{tag}_{subject.logic.clear.lower()}"
    r = f"{tag}_{search.related.lower()}"
    out = f"v({tag}_{subject.logic.output.lower()})"
    half = number(vdd / 2)
    ramp_c = search.clear_transition / (SLEW_HIGH - SLEW_LOW)
    ramp_r = search.related_transition / (SLEW_HIGH - SLEW_LOW)
    lines = [f"* search {search.index}: {search.label()}", "setplot const"]
    for pin in subject.logic.inputs:
        if pin in search.side:
            p, level = f"{tag}_{pin.lower()}", number(search.side[pin] * vdd)
            lines += [f"alterparam {p}_b={level}", f"alterparam {p}_a={level}"]
    lines += [f"alterparam {tag}_load={number(search.load)}",
              f"alterparam {c}_ramp={number(ramp_c)}", f"alterparam {r}_ramp={number(ramp_r)}",
              f"let rc = {number(ramp_c)}", f"let rr = {number(ramp_r)}"]

    if search.kind == "pulse":
        # From a held 1 the clear pin rises at tc and falls w later (50 % points).
        edge = f"trig v({c}) val={half} rise=1 targ {out} val={half} fall=1"
        lines += [f"alterparam {c}_b=0", f"alterparam {c}_a={number(vdd)}", f"alterparam {tag}_q=1",
                  "let tc = 2*rc", "let ct = tc - rc/2", f"alterparam {c}_t = $&ct", f"alterparam {c}_w = 1"]
        first = [f"let stop = tc + {number(corner_.wait)}", f"let tm = stop/{COARSE_STEPS}"]
        measure = [f"let dq = {number(UNMEASURED)}", f"meas tran dq {edge}", "let okq = dq"]
        trial = "let w = {}"
        # A pulse that leaves the state node set lets the output rise again
        # after the clear pin falls, within about the clear pin's release
        # delay, which the falling delay d0 does not bound.  At sf, -40 C that
        # wait is a millisecond, so the run takes the coarser TMAX of a removal
        # run, since only the output's peak and end are read.
        works = run_lines([f"alterparam {c}_w = $&w",
                           f"let wait = abs(d0) + {number(search.release)} + rc",
                           f"let stop = tc + w + {PULSE_WAIT}*wait",
                           f"let tw = (wait/{PULSE_STEPS} + tm + abs(wait/{PULSE_STEPS} - tm))/2"],
                          ["let after = time ge tc + w",
                           f"let peak = vecmax({out}*after)",
                           f"let yend = {out}[length({out}) - 1]",
                           f"let okq = (peak lt {number(CLEARED * vdd)}) and (yend lt {number((1 - HELD) * vdd)})"],
                          tmax="tw")
        bracket = [f"let lo = {number(PULSE_FLOOR)}*rc", "let hi = 2*(abs(d0) + rc)"]
        pace = ["let tm = rc"]
    else:
        # From the clear asserted with every input high, so the output is low.
        # The release alone, with the related pin held high, gives d0.
        edge = f"trig v({c}) val={half} fall=1 targ {out} val={half} rise=1"
        lines += [f"alterparam {c}_b={number(vdd)}", f"alterparam {c}_a=0",
                  f"alterparam {r}_b={number(vdd)}", f"alterparam {r}_a=0", f"alterparam {tag}_q=0",
                  "let tc = 2*rc", "let ct = tc - rc/2", f"alterparam {c}_t = $&ct", f"alterparam {r}_t = 1"]
        first = [f"let stop = tc + {number(corner_.wait)}", f"let tm = stop/{COARSE_STEPS}"]
        measure = [f"let dq = {number(UNMEASURED)}", f"meas tran dq {edge}", "let okq = dq"]
        trial = "let t = {}"
        bracket = ["let step = abs(d0) + rc + rr", "let lo = -step", "let hi = 2*step"]
        pace = ["let tm = (rc + rr - abs(rc - rr))/2"]
        if search.kind == "recovery":
            # The related pin falls t after the release.  The release must still
            # raise the output within PUSH_OUT of d0, and the output must hold.
            works = run_lines(["let tc = rr + rc + abs(lo)", "let ct = tc - rc/2", "let rt = tc + t - rr/2",
                               f"alterparam {c}_t = $&ct", f"alterparam {r}_t = $&rt",
                               "let stop = tc + (t + abs(t))/2 + 4*step"],
                              [f"let dq = {number(UNMEASURED)}", f"meas tran dq {edge}",
                               "let after = time ge tc + dq",
                               f"let low = vecmin({out}*after + {number(vdd)}*(1 - after))",
                               f"let yend = {out}[length({out}) - 1]",
                               f"let okq = (dq lt {number(UNMEASURED / 2)}) and (dq le d0 + {number(PUSH_OUT)}*abs(d0)) "
                               f"and (low gt {half}) "
                               f"and (yend gt {number(HELD * vdd)})"])
        else:
            # The release comes t after the related pin's fall, and the output must
            # stand.  Near the boundary the state node resolves slowly and the
            # output may creep up long after the release, so the run waits
            # STAND_WAIT steps, at a coarser TMAX, since only its peak is read.
            works = run_lines(["let ft = rr + rc + abs(lo)", "let rt = ft - rr/2", "let tc = ft + t",
                               "let ct = tc - rc/2", f"alterparam {c}_t = $&ct", f"alterparam {r}_t = $&rt",
                               f"let stop = ft + (t + abs(t))/2 + {STAND_WAIT}*step",
                               f"let tw = (step/{STAND_STEPS} + tm + abs(step/{STAND_STEPS} - tm))/2"],
                              [f"let peak = vecmax({out})", f"let okq = peak lt {number(STAND * vdd)}"], tmax="tw")

    # The pace: a coarse run of the edge alone, then a fine one for d0.
    lines += run_lines(first, measure) + ["let d0 = ok"]
    # TMAX is a fifth of the faster edge and a twentieth of the delay, where a
    # delay under a tenth of the faster edge counts as that tenth (it may pass
    # through zero with a slow edge).  An edge is a straight ramp between two
    # breakpoints, which the step meets, while the output's response lasts
    # the delay.
    edge = TMAX_SHARE // CONSTRAINT_EDGE_STEPS
    lines += pace + ["let floor = tm/10", "let de = (abs(d0) + floor + abs(abs(d0) - floor))/2",
                     f"let tm = ({edge}*tm + de - abs({edge}*tm - de))/2/{TMAX_SHARE}"]
    lines += run_lines(["let stop = tc + 4*(abs(d0) + rc)"], measure) + ["let d0 = ok"]
    lines += [f"if d0 lt {number(UNMEASURED / 2)}"] + bracket
    lines += [trial.format("hi")] + works
    lines += ["let widen = 0",
              f"while (ok eq 0) and (widen lt {WIDEN_STEPS})",
              "let hi = 3*hi", trial.format("hi")] + works + ["let widen = widen + 1", "end", "let hiok = ok"]
    # The boundary may not be the only one.  A scan brackets it before the
    # halving: down from the working end for removal and the pulse, so the
    # table keeps the outermost boundary, and up from the failing end for
    # recovery, whose release raises the output within PUSH_OUT of d0 above
    # its lowest boundary but for a narrow band of slightly more push-out
    # (design review DR36).
    points = RECOVERY_SCAN_POINTS if search.kind == "recovery" else SCAN_POINTS
    lines += [f"let span = (hi - lo)/{points}", "let upper = hi", "let lower = lo", "let k = 1"]
    if search.kind == "recovery":
        lines += [trial.format("lo")] + works + ["let lowok = ok", "let found = 0",
                  f"while (hiok ne 0) and (lowok eq 0) and (found eq 0) and (k lt {points})",
                  "let probe = lo + k*span", trial.format("probe")] + works + [
                  "if ok", "let upper = probe", "let found = 1", "else", "let lower = probe", "end",
                  "let k = k + 1", "end"]
    else:
        lines += ["let lowok = 1",
                  f"while (hiok ne 0) and (lowok ne 0) and (k le {points})",
                  "let probe = hi - k*span", trial.format("probe")] + works + [
                  "if ok", "let upper = probe", "else", "let lower = probe", "let lowok = 0", "end",
                  "let k = k + 1", "end"]
    lines += ["let lo = lower", "let hi = upper", "let count = 0",
              f"while (hiok ne 0) and (lowok eq 0) and (count lt {SEARCH_STEPS})",
              "let mid = (lo + hi)/2", trial.format("mid")] + works + [
              "if ok", "let hi = mid", "else", "let lo = mid", "end",
              "let count = count + 1", "end",
              "else", "let lo = 0", "let hi = 0", "let d0 = 0", "let hiok = 0", "let lowok = 1", "end",
              "let lofails = 1 - lowok",
              f'echo "search {search.index} lo=$&lo hi=$&hi d0=$&d0 works=$&hiok fails=$&lofails tm=$&tm"']
    return lines


def constraint_deck(subject, corner_, search_list, root):
    lines = deck_head(f"egmull reset constraints at {corner_.name}", [subject], corner_, root)

    # Gear's method, as signoff's arcs check takes it: with the trapezoidal
    # rule one trial at fs_125C_0v50 with 50 fF on Y stopped on a too small
    # step at its last time point.
    lines.append(".options method=gear")
    lines += constraint_harness(subject)
    lines += [".control", "set num_threads=1"]
    for search in search_list:
        lines += search_lines(search, corner_)
    lines += ['echo "done"', ".endc", ".end", ""]
    return "\n".join(lines)


def read_searches(text, corner_name, search_list):
    """Each search's bracket, or CharError naming the first that is missing, stopped or undecided."""
    if ABORTED.search(text):
        raise CharError(f"{corner_name}: a constraint search's transient stopped early (timestep too small)")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "search":
            continue
        if not words[1].isdigit() or int(words[1]) >= len(search_list):
            raise CharError(f"{corner_name}: garbled line '{line.strip()}'")
        search = search_list[int(words[1])]
        what = f"{corner_name} search {search.index} ({search.label()})"
        found[search.index] = parse_fields(line, SEARCH_FIELDS, what)
    for search in search_list:
        what = f"{corner_name} search {search.index} ({search.label()})"
        values = found.get(search.index)
        if values is None:
            raise CharError(f"{what}: no result in the log")
        if values["works"] != 1 and values["d0"] == 0 and values["hi"] == 0:
            raise CharError(f"{what}: the output never switched on the edge alone")
        if values["works"] != 1:
            raise CharError(f"{what}: the cell does not work even at {values['hi']:.4g} s")
        # A pulse that clears the cell at the shortest full-swing width gives that width.
        if values["fails"] != 1 and search.kind == "pulse":
            values["hi"] = values["lo"]
            continue
        if values["fails"] != 1:
            raise CharError(f"{what}: the cell still works at {values['lo']:.4g} s, the search's other end")
        if not values["hi"] > values["lo"]:
            raise CharError(f"{what}: the bracket {values['lo']:.4g} to {values['hi']:.4g} s is empty")
    require_end(text, corner_name)
    return found


def constraint_value(bracket):
    """The table's value: the working end of the bracket, moved away from the boundary."""
    high = bracket["hi"]
    return high + (CONSTRAINT_MARGIN - 1) * abs(high)


def constraint_tables(subject, corner_, search_list, found):
    index = list(constraint_index(corner_))
    widths = list(pulse_index(corner_))
    size = len(index)
    groups, pulses = {}, [[] for _ in widths]
    for search in search_list:
        value = constraint_value(found[search.index])
        if search.kind == "pulse":
            pulses[search.grid[0]].append(value)
            continue
        side_pins = sorted(search.side)
        when = logic.when_of([search.side], side_pins)
        key = (search.kind, search.related, when)
        table = groups.setdefault(key, [[None] * size for _ in range(size)])
        i, j = search.grid
        table[i][j] = value
    result = []
    for (kind, related, when), values in sorted(groups.items()):
        if any(value is None for line in values for value in line):
            raise CharError(f"{corner_.name}: {subject.cell} {kind} against {related} misses a grid point")
        result.append({"kind": kind, "related": related, "when": when, "related_index": index,
                       "clear_index": index, "values": values})
    if not all(pulses):
        raise CharError(f"{corner_.name}: {subject.cell}'s pulse width misses a transition")
    return {"constraints": result, "pulse_width": {"index": widths, "values": [max(values) for values in pulses]}}


def release_delay(data, subject, corner_, load, transition):
    """The clear pin's falling delay to the output's rise from its own table."""
    clear = subject.logic.clear
    arcs = [arc for arc in data["cells"][subject.cell]["arcs"]
            if arc["pin"] == clear and arc["pin_edge"] == "fall" and arc["output_edge"] == "rise"]
    if len(arcs) != 1:
        raise CharError(f"{corner_.name}: {subject.cell} has {len(arcs)} tables of {clear} falling to the output rising")
    arc = arcs[0]
    try:
        return liberty.lookup((arc["transitions"], data["loads"], arc["delay"]), transition, load)
    except liberty.LibertyError as e:
        raise CharError(f"{corner_.name}: {subject.cell} {clear} falling: {e}")


def characterise_constraints(subject, corner_, heavy, releases, run_dir, root=None, log_text=None,
                             stored_deck=None):
    root = root or os.environ.get("PDK_ROOT", "")
    search_list = searches(subject, corner_, heavy, releases)
    for number_, search in enumerate(search_list):
        search.index = number_
    text = constraint_deck(subject, corner_, search_list, root)
    if log_text is None:
        log_text = run_ngspice(text, run_dir, corner_.name, name="constraints")
    elif stored_deck is not None and stored_deck != text:
        raise CharError(f"{corner_.name}: the constraint deck in {run_dir} is not the one this run would write "
                        f"for {subject.cell}; run again without --reread")
    found = read_searches(log_text, corner_.name, search_list)
    return constraint_tables(subject, corner_, search_list, found)


# COMMAND
def read_run(run_dir, corner_name, name="char"):
    """The log and the deck of an earlier run, for --reread."""
    try:
        with open(os.path.join(run_dir, f"{name}.log"), errors="replace") as f:
            log_text = f.read()
        with open(os.path.join(run_dir, f"{name}.sp")) as f:
            return log_text, f.read()
    except OSError as e:
        raise CharError(f"{corner_name}: no earlier run to read in {run_dir} ({e.strerror}); "
                        "run again without --reread")


def run_corner(corner_, cells, build, reread=False):
    """One ngspice process a cell, one after another.

    A shared deck carries every cell through every transient: with the five
    release 1 cells it took 2.6 times the CPU of one deck a cell over the five
    corners (1.8 times at tt_025C_0v50), though each process pays about 6 s of
    model loading.
    """
    subjects = [own_subject(cell, tag=f"c{number}") for number, cell in enumerate(cells)]
    start = time.monotonic()
    data = None
    for subject in subjects:
        run_dir = os.path.join(build, "run", "char", corner_.name, subject.cell)
        log_text, stored = (read_run(run_dir, corner_.name) if reread else (None, None))
        one = characterise([subject], corner_, run_dir, log_text=log_text, stored_deck=stored)
        if data is None:
            data = one
        else:
            data["cells"].update(one["cells"])

    # The reset constraints come last, since max_capacitance depends on every
    # cell's tables.
    transitions = liberty.max_transitions(data)
    capacitances = liberty.max_capacitances(data, transitions)
    for subject in subjects:
        if not subject.logic.clear:
            continue
        check_index_top(subject, corner_, transitions)
        run_dir = os.path.join(build, "run", "char", corner_.name, subject.cell)
        log_text, stored = (read_run(run_dir, corner_.name, "constraints") if reread else (None, None))
        heavy = capacitances[subject.cell, subject.logic.output]
        releases = {(load, transition): release_delay(data, subject, corner_, load, transition)
                    for load in (LIGHTEST_LOAD, heavy) for transition in pulse_index(corner_)}
        data["cells"][subject.cell].update(
            characterise_constraints(subject, corner_, heavy, releases, run_dir, log_text=log_text,
                                     stored_deck=stored))
    data["seconds"] = round(time.monotonic() - start, 1)
    path = os.path.join(build, "char", f"{corner_.name}.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
    return path


def main(argv):
    ap = argparse.ArgumentParser(prog="egmull char",
                                 description="Characterise the extracted cells at each corner into build/char and build/lib.")
    ap.add_argument("--corner", action="append", help="one corner (default: every corner of the limits)")
    ap.add_argument("--cell", action="append", help="one cell (default: every cell with logic)")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--build", default="build")
    ap.add_argument("--reread", action="store_true", help="read the last run's logs again instead of simulating")
    args = ap.parse_args(argv)
    try:
        chosen = corners()
        if args.corner:
            chosen = [corner(name) for name in args.corner]
        cells = args.cell or list(logic.CELLS)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            paths = list(pool.map(lambda c: run_corner(c, cells, args.build, args.reread), chosen))
        for path in paths:
            out = liberty.write_from_json(path, os.path.join(args.build, "lib"))
            with open(out) as f:
                for note in liberty.lowered_capacitances(liberty.parse(f.read())):
                    print(f"egmull char: note: {note}", file=sys.stderr)
    except (CharError, logic.LogicError, cdl.CdlError, liberty.LibertyError) as e:
        print(f"egmull char: {e}", file=sys.stderr)
        return 1
    return 0
