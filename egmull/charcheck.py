import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import char, kitcmp

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
GMIN = 1e-15
DEFAULT_GMIN = 1e-12              # ngspice's own, read only for the recorded figures
LOAD = 20e-15
RAMP_SHARE = 0.6                  # 20-80 % time of a straight ramp over its length
RUN_DIR = os.path.join("build", "run", "charcheck")

OWN_INV = "egmull__inv_1"
KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_MAJ = "sky130_fd_sc_hd__maj3_1"
LOW = "tt_025C_0v50"
HIGH = "tt_025C_1v80"
COLD = "ss_n40C_0v50"

# TOLERANCES
# Leakage: the extracted cell adds junction area and the on device's own
# leakage to the bare off devices; both stay well under a quarter at tt, 0.5 V.
# Energy: a share of the figure, with a floor of a thousandth of the load's
# CV^2 because an inverter's energy for a falling output is near zero (at
# 0.5 V about 0.02 fJ, at 1.8 V about -1 fJ). The floor (5e-18 J at 0.5 V,
# 6.5e-17 J at 1.8 V) is below half of every such figure, so a doubled or
# negated figure still fails.
LEAKAGE_SHARE = 0.25
ENERGY_SHARE = 0.05
ENERGY_FLOOR = 1e-3
DELAY_SHARE = 0.02
GMIN_SHARE = 0.05                 # default gmin adds its conductance x VDD per reverse-biased junction
SETTLED = 1e-4                    # output from its rail at a window's end, share of VDD
CURRENT_SETTLED = 0.05            # supply current at a window's end against the same state's

# WINDOWS
# Each edge of the independent transient has its own window, from the start
# of its input ramp to the next edge. kit inv_1 rises in about 5 us at
# 0.5 V, so its windows are ten times longer than ours.
WINDOWS = {                       # (corner, cell): (lead, window), s
    (LOW, OWN_INV): (1e-6, 4e-6),
    (LOW, KIT_INV): (2e-6, 40e-6),
    (HIGH, OWN_INV): (1e-9, 3e-9),
    (HIGH, KIT_MAJ): (1e-9, 2e-9),
}
TMAX = {LOW: 1e-9, HIGH: 1e-12}

# Each independent deck and what it holds: leakage of bare devices, the
# energy transient of each inverter, the fed-back maj3_1's delays.
DECKS = {
    LOW: {"bare": (OWN_INV, KIT_INV), "energy": (OWN_INV, KIT_INV), "delay": ()},
    HIGH: {"bare": (), "energy": (OWN_INV,), "delay": (KIT_MAJ,)},
    COLD: {"bare": (OWN_INV, KIT_INV), "energy": (), "delay": ()},
}
CHARACTERISED = {LOW: (OWN_INV, KIT_INV), HIGH: (OWN_INV, KIT_MAJ)}

# maj3_1 with C on X: (input, level) in order, one every window, and the
# level of X at the end of each window.
MAJ_SEQUENCE = (("B", 1), ("A", 1), ("B", 0), ("A", 0), ("A", 1), ("B", 1), ("A", 0), ("B", 0))
MAJ_LEVELS = (0, 1, 1, 0, 0, 1, 1, 0)


class CheckError(Exception):
    pass


@dataclass
class Check:
    description: str
    characteriser: float
    independent: float
    tolerance: float
    unit: str

    @property
    def passed(self):
        return agrees(self.characteriser, self.independent, self.tolerance)


def agrees(characteriser, independent, tolerance):
    return abs(characteriser - independent) <= tolerance


# NETLISTS
@dataclass(frozen=True)
class Device:
    kind: str                     # n or p
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float                  # um
    length: float                 # um


def subcircuit(path, cell):
    """Ports and device lines of one subcircuit."""
    try:
        text = open(path).read()
    except OSError as e:
        raise CheckError(f"{cell}: cannot read {path}: {e.strerror}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise CheckError(f"{cell}: {path} holds no subcircuit {cell}")
    return match.group(1).split(), match.group(2).splitlines()


def devices(path, cell):
    found = []
    for line in subcircuit(path, cell)[1]:
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        if len(words) < 8 or ("nfet" not in words[5]) == ("pfet" not in words[5]):
            raise CheckError(f"{cell}: {path} has a device line I cannot read: '{line.strip()}'")
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise CheckError(f"{cell}: {path} gives no W and L in '{line.strip()}'")
        found.append(Device("n" if "nfet" in words[5] else "p", words[5], *words[1:5], width, length))
    if not found:
        raise CheckError(f"{cell}: {path} has no transistors")
    return found


def netlist(root, cell):
    return os.path.join(root, "build", "extracted", f"{cell}.spice")


def schematic_devices(root, cell):
    """Our cells' devices come from the schematic, the kit's from its extracted netlist."""
    if cell.startswith("egmull__"):
        return devices(os.path.join(root, "cells", cell, f"{cell}.cdl"), cell)
    return devices(netlist(root, cell), cell)


# DECK
def number(value):
    return f"{value:.6g}"


@dataclass
class Deck:
    corner: char.Corner
    text: str
    records: dict = field(default_factory=dict)    # (kind, tag) -> (cell, keys)
    facts: dict = field(default_factory=dict)      # (kind, tag) -> what the figures need


def ramps(corner):
    """Straight ramps of the comparison's input transitions: (rising, falling), s."""
    rising, falling = (scale * 1e-9 * kitcmp.STEP[0] for scale in char.SCALES_NS[corner.name])
    return rising / RAMP_SHARE, falling / RAMP_SHARE


def wave(levels, vdd, ramp_up, ramp_down):
    """PWL text of an input starting low, with (time, level) steps."""
    points = [(0.0, 0)]
    for start, level in levels:
        points.append((start, points[-1][1]))
        points.append((start + (ramp_up if level else ramp_down), level))
    return "PWL(" + " ".join(f"{number(t)} {number(level * vdd)}" for t, level in points) + ")"


def instance(tag, cell, ports, tied=None):
    tied = tied or {}
    nets = []
    for port in ports:
        port = tied.get(port, port)
        if port == "VPWR":
            nets.append(f"{tag}_pwr")
        elif port == "VPB":
            nets.append(f"{tag}_pb")
        elif port in ("VGND", "VNB"):
            nets.append("0")
        else:
            nets.append(f"{tag}_{port.lower()}")
    return f"X{tag} {' '.join(nets)} {cell}"


def bare_lines(tag, cell, cell_devices, level, vdd):
    """The devices that are off with the input at this level, each across the supply."""
    off = [device for device in cell_devices if (device.kind == "n") == (level == 0)]
    if any(device.gate != "A" for device in cell_devices) or not off:
        raise CheckError(f"{cell}: the leakage check takes an inverter with every gate on A")
    lines = [f"* {cell}, input {'high' if level else 'low'}", f"V{tag} {tag} 0 {number(vdd)}"]
    for index, device in enumerate(off):
        size = f"W={number(device.width)} L={number(device.length)}"
        if device.kind == "n":
            lines.append(f"X{tag}_{index} {tag} 0 0 0 {device.model} {size}")
        else:
            lines.append(f"X{tag}_{index} 0 {tag} {tag} {tag} {device.model} {size}")
    return lines, len(off)


def energy_lines(tag, cell, corner):
    """Input rises after the lead and falls a window later, each edge in its own window."""
    lead, window = WINDOWS[(corner.name, cell)]
    up, down = ramps(corner)
    vdd = corner.vdd
    ends = (lead, lead + window, lead + 2 * window)
    netlist_lines = [
        f"* {cell}, energy",
        f"V{tag}_pwr {tag}_pwr 0 {number(vdd)}",
        f"V{tag}_pb {tag}_pb 0 {number(vdd)}",
        f"V{tag}_a {tag}_a 0 {wave([(ends[0], 1), (ends[1], 0)], vdd, up, down)}",
        f"C{tag}_load {tag}_y 0 {number(LOAD)}",
    ]
    supplies = (f"i(V{tag}_pwr)", f"i(V{tag}_pb)")
    control = []
    for supply, name in zip(supplies, ("p", "b")):
        control += [
            f"meas tran q{name}f integ {supply} from={number(ends[0])} to={number(ends[1])}",
            f"meas tran q{name}r integ {supply} from={number(ends[1])} to={number(ends[2])}",
            f"meas tran i{name}l avg {supply} from={number(ends[0] / 2)} to={number(ends[0])}",
            f"meas tran i{name}h avg {supply} from={number(ends[1] - window / 10)} to={number(ends[1])}",
            f"meas tran i{name}e avg {supply} from={number(ends[2] - window / 10)} to={number(ends[2])}",
        ]
    control += [
        f"meas tran tf when v({tag}_y)={number(vdd / 2)} fall=1",
        f"meas tran tr when v({tag}_y)={number(vdd / 2)} rise=1",
        f"meas tran yf find v({tag}_y) at={number(ends[1])}",
        f"meas tran yr find v({tag}_y) at={number(ends[2])}",
    ]
    keys = ("qpf", "qbf", "qpr", "qbr", "ipl", "ibl", "iph", "ibh", "ipe", "ibe", "tf", "tr", "yf", "yr")
    control.append(f'echo "energy {tag} ' + " ".join(f"{key}=$&{key}" for key in keys) + '"')
    return netlist_lines, control, keys, ends


def delay_lines(tag, cell, corner):
    """maj3_1 with C on X through the sequence, X measured at half the supply."""
    lead, window = WINDOWS[(corner.name, cell)]
    up, down = ramps(corner)
    vdd = corner.vdd
    starts = [lead + index * window for index in range(len(MAJ_SEQUENCE))]
    netlist_lines = [f"* {cell}, C wired to X",
                     f"V{tag}_pwr {tag}_pwr 0 {number(vdd)}",
                     f"V{tag}_pb {tag}_pb 0 {number(vdd)}"]
    for pin in ("A", "B"):
        steps = [(start, level) for start, (name, level) in zip(starts, MAJ_SEQUENCE) if name == pin]
        netlist_lines.append(f"V{tag}_{pin.lower()} {tag}_{pin.lower()} 0 {wave(steps, vdd, up, down)}")
    netlist_lines.append(f"C{tag}_load {tag}_x 0 {number(LOAD)}")
    half = number(vdd / 2)
    a, b, x = f"v({tag}_a)", f"v({tag}_b)", f"v({tag}_x)"
    control = [
        f"meas tran ar trig {a} val={half} rise=1 targ {x} val={half} rise=1",
        f"meas tran af trig {a} val={half} fall=1 targ {x} val={half} fall=1",
        f"meas tran br trig {b} val={half} rise=2 targ {x} val={half} rise=2",
        f"meas tran bf trig {b} val={half} fall=2 targ {x} val={half} fall=2",
    ]
    keys = ["ar", "af", "br", "bf"]
    for index, start in enumerate(starts):
        control.append(f"meas tran x{index} find {x} at={number(start + window)}")
        keys.append(f"x{index}")
    control.append(f'echo "delay {tag} ' + " ".join(f"{key}=$&{key}" for key in keys) + '"')
    return netlist_lines, control, tuple(keys), starts[-1] + window


def saves(deck):
    names = []
    for (kind, tag), (cell, _) in deck.records.items():
        if kind == "bare":
            names.append(f"i(V{tag})")
        elif kind == "energy":
            names += [f"i(V{tag}_pwr)", f"i(V{tag}_pb)", f"v({tag}_y)", f"v({tag}_a)"]
        elif kind == "delay":
            names += [f"v({tag}_a)", f"v({tag}_b)", f"v({tag}_x)"]
    return names


def independent_deck(corner_name, root=".", pdk_root=None):
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    corner = char.corner(corner_name, os.path.join(root, char.LIMITS))
    plan = DECKS[corner_name]
    vdd = corner.vdd
    deck = Deck(corner, "")
    circuit, control = [], []
    cells = sorted(set(plan["energy"]) | set(plan["delay"]))
    includes = [f".include {os.path.abspath(netlist(root, cell))}" for cell in cells]

    # BARE DEVICES
    junctions = {}
    for number_, cell in enumerate(plan["bare"]):
        cell_devices = schematic_devices(root, cell)
        for level in (0, 1):
            tag = f"l{number_}{level}"
            lines, count = bare_lines(tag, cell, cell_devices, level, vdd)
            circuit += lines
            junctions[tag] = count
            deck.records[("bare", tag)] = (cell, ("i",))
            deck.records[("default", tag)] = (cell, ("i",))
            deck.facts[("bare", tag)] = {"level": level, "junctions": count}
    if junctions:
        control.append("op")
        for tag in junctions:
            control += [f"let {tag}i = i(V{tag})", f'echo "bare {tag} i=$&{tag}i"']

    # TRANSIENT
    stop, measures = 0.0, []
    for number_, cell in enumerate(plan["energy"]):
        tag = f"e{number_}"
        lines, meas, keys, ends = energy_lines(tag, cell, corner)
        ports = subcircuit(netlist(root, cell), cell)[0]
        circuit += lines + [instance(tag, cell, ports)]
        measures += meas
        deck.records[("energy", tag)] = (cell, keys)
        deck.facts[("energy", tag)] = {"ends": ends}
        stop = max(stop, ends[-1])
    for number_, cell in enumerate(plan["delay"]):
        tag = f"m{number_}"
        lines, meas, keys, end = delay_lines(tag, cell, corner)
        ports = subcircuit(netlist(root, cell), cell)[0]
        circuit += lines + [instance(tag, cell, ports, {"C": "X"})]
        measures += meas
        deck.records[("delay", tag)] = (cell, keys)
        stop = max(stop, end)
    if stop:
        tmax = TMAX[corner_name]
        control += [f"tran {number(tmax)} {number(stop)} 0 {number(tmax)}"] + measures

    # DEFAULT GMIN
    # Changed last, because it holds for every later analysis of the process.
    if junctions:
        control += [f"option gmin={DEFAULT_GMIN:g}", "op"]
        for tag in junctions:
            control += [f"let {tag}d = i(V{tag})", f'echo "default {tag} i=$&{tag}d"']

    lines = [f"egmull charcheck at {corner.name}",
             f".lib {os.path.join(pdk_root, MODELS)} {corner.process}",
             f".temp {number(corner.temp)}",
             f".options gmin={GMIN:g}"]
    lines += includes + circuit + [".save " + " ".join(saves(deck))]
    lines += [".control", "set num_threads=1"] + control + ['echo "done"', ".endc", ".end", ""]
    deck.text = "\n".join(lines)
    return deck


# RUNS
def run_ngspice(text, run_dir, what, program="ngspice"):
    """One ngspice process on one thread; the log's text."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "check.sp"), "w") as f:
        f.write(text)
    log_path = os.path.join(run_dir, "check.log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run([program, "-b", "check.sp"], cwd=run_dir, stdout=log,
                                  stderr=subprocess.STDOUT, env=env)
    except OSError as e:
        raise CheckError(f"{what}: cannot run {program}: {e.strerror}")
    if proc.returncode != 0:
        raise CheckError(f"{what}: ngspice exited with {proc.returncode}; see {log_path}")
    return open(log_path, errors="replace").read()


def read_log(text, deck):
    """Each record's values, or CheckError naming its cell and corner."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] not in ("bare", "default", "energy", "delay"):
            continue
        key = (words[0], words[1])
        if key not in deck.records:
            raise CheckError(f"{deck.corner.name}: the log has a line the deck does not write: '{line.strip()}'")
        cell, names = deck.records[key]
        what = f"{cell} at {deck.corner.name} ({words[0]} {words[1]})"
        pairs = [word.split("=", 1) for word in words[2:]]
        if [pair[0] for pair in pairs] != list(names) or any(len(pair) != 2 for pair in pairs):
            raise CheckError(f"{what}: garbled line '{line.strip()}'")
        values = {}
        for name, text_value in pairs:
            try:
                value = float(text_value)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CheckError(f"{what}: the measure {name} reads '{text_value}' (ngspice did not measure it)")
            values[name] = value
        if key in found:
            raise CheckError(f"{what}: the log gives this line twice")
        found[key] = values
    for key, (cell, _) in deck.records.items():
        if key not in found:
            raise CheckError(f"{cell} at {deck.corner.name} ({key[0]} {key[1]}): no result in the log")
    if not re.search(r"^done\s*$", text, re.MULTILINE):
        raise CheckError(f"{deck.corner.name}: the log ends before the deck's last line")
    return found


def subject(root, cell, tag):
    if cell.startswith("egmull__"):
        return char.own_subject(cell, netlist=netlist(root, cell),
                                schematic=os.path.join(root, "cells", cell, f"{cell}.cdl"), tag=tag)
    tied = {kit: tie for _, kit, tie in kitcmp.PAIRS}[cell]
    return kitcmp.kit_subject(cell, tied, tag, os.path.join(root, "build"))


def characterised(corner_name, root=".", log_text=None):
    """The characteriser at the comparison's point: kitcmp's figures and each state's leakage."""
    corner = char.corner(corner_name, os.path.join(root, char.LIMITS))
    subjects = [subject(root, cell, f"s{index}") for index, cell in enumerate(CHARACTERISED[corner_name])]
    run_dir = os.path.join(root, RUN_DIR, "char", corner_name)
    data = char.characterise(subjects, corner, run_dir, log_text=log_text, steps=kitcmp.STEP,
                             loads_ff=(kitcmp.LOAD_FF,))
    result = {}
    for cell, cell_data in data["cells"].items():
        leakage = {}
        for item in cell_data["leakage"]:
            if list(item["vector"]) == ["A"]:
                leakage[item["vector"]["A"]] = item["power"]
        result[cell] = {"figures": kitcmp.summary(cell_data, corner.vdd), "leakage": leakage}
    return result


def independent(corner_name, root=".", log_text=None):
    deck = independent_deck(corner_name, root)
    if log_text is None:
        cells = sorted({cell for cell, _ in deck.records.values()})
        log_text = run_ngspice(deck.text, os.path.join(root, RUN_DIR, "own", corner_name),
                               f"{', '.join(cells)} at {corner_name}")
    return deck, read_log(log_text, deck)


@dataclass
class Runs:
    characterised: dict           # corner -> cell -> figures and leakage
    independent: dict             # corner -> (deck, values)
    seconds: float = 0.0


def run_all(root=".", jobs=2):
    """Every run, the slowest first, jobs processes at a time."""
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    tasks = [(characterised, LOW), (independent, LOW), (characterised, HIGH), (independent, HIGH),
             (independent, COLD)]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(function, name, pool.submit(function, name, root)) for function, name in tasks]
        results = [(function, name, future.result()) for function, name, future in futures]
    runs = Runs({}, {})
    for function, name, result in results:
        (runs.characterised if function is characterised else runs.independent)[name] = result
    runs.seconds = time.monotonic() - start
    return runs
