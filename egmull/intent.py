import argparse
import glob
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

import yaml

from . import cdl, liberty

INTENTS = "cells/*/*.intent.yaml"
DECK = "benches/intents.sp"
LIMITS = "signoff/egmull.limits.toml"
ROWS = "signoff/egmull.intents.toml"
DECK_BENCH = "intents"

CELL_FIELDS = ("cell", "ports", "specs")
PORT_FIELDS = ("name", "kind")
PORT_KINDS = ("signal in", "signal out", "supply", "ground")
SPEC_REQUIRED = ("name", "text", "measure", "unit", "testbench", "analysis", "why")
SPEC_OPTIONAL = ("max", "min", "meas", "corners", "samples", "own", "reason")
ANALYSES = ("tran", "op")

EDGE = "100p"                   # the bench's input edge, 0 to 100 %
EDGE_NS = 0.1
SLEW_SHARE = 0.6                # a straight ramp's 20-80 % time over its whole edge
LOAD_PF = 0.02

# Printed units of a delay, as factors from seconds
TIME_UNITS = {"s": "1", "ms": "1e3", "us": "1e6", "ns": "1e9", "ps": "1e12"}

WORD = re.compile(r"^[a-z0-9_]+$")
MEAS = re.compile(r"^\.meas\s+tran\s+(\w+)\s+(.+)$", re.IGNORECASE)
NODE = re.compile(r"\bv\((\w+)\)", re.IGNORECASE)
EXPRESSION = re.compile(r"\{([^{}]+)\}")


class IntentError(Exception):
    pass


@dataclass
class Spec:
    name: str
    text: str
    measure: str
    unit: str
    testbench: str
    analysis: str
    why: str
    max: float = None
    min: float = None
    meas: str = None
    corners: list = None
    samples: int = None
    own: bool = False       # a row of the project's own, not of the locked limits
    reason: str = None      # why an own row leaves corners out
    path: str = ""


@dataclass
class Intent:
    cell: str
    ports: dict
    specs: list = field(default_factory=list)
    path: str = ""
    order: list = None     # ports in the schematic's order

    @property
    def short(self):
        return self.cell.removeprefix("egmull__")

    def node(self, port):
        kind = self.ports[port]
        if kind == "supply":
            return "vpwr"
        if kind == "ground":
            return "0"
        return f"{self.short}_{port.lower()}"


# READING

class StrictLoader(yaml.SafeLoader):
    pass


def strict_mapping(loader, node):
    keys = [loader.construct_object(key) for key, _ in node.value]
    doubled = sorted({str(key) for key in keys if keys.count(key) > 1})
    if doubled:
        raise yaml.constructor.ConstructorError(None, None, f"field {', '.join(doubled)} given twice",
                                                node.start_mark)
    return loader.construct_mapping(node)


# A repeated key would otherwise pass with its last value.
StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, strict_mapping)


def spec_near(text, line):
    """The spec whose entry holds this line of a file that YAML cannot read."""
    lines = text.splitlines()[:line + 1]
    start = next((index for index, entry in enumerate(lines) if re.match(r"specs\s*:", entry)), None)
    if start is None:
        return "before any spec"
    for entry in reversed(lines[start:]):
        m = re.match(r"""\s*-\s+name\s*:\s*["']?([\w.-]+)""", entry)
        if m:
            return f"spec {m.group(1)}"
    return "before any spec"


def load(path, shown=None):
    real, path = path, shown or path
    try:
        with open(real) as f:
            text = f.read()
    except OSError as e:
        raise IntentError(f"{path}: cannot read: {e.strerror}") from None
    try:
        data = yaml.load(text, Loader=StrictLoader)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        if mark is None:
            raise IntentError(f"{path}: garbled YAML: {e}") from None
        problem = getattr(e, "problem", None) or "unreadable"
        raise IntentError(f"{path}:{mark.line + 1}: {spec_near(text, mark.line)}: "
                          f"garbled YAML: {problem}") from None
    return parse(data, path)


def unknown(entry, known, where):
    extra = sorted(str(key) for key in entry if key not in known)
    if extra:
        raise IntentError(f"{where}: unknown field {', '.join(extra)}")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def parse(data, path):
    if not isinstance(data, dict):
        raise IntentError(f"{path}: an intent is a mapping with cell, ports and specs")
    unknown(data, CELL_FIELDS, path)
    for key in CELL_FIELDS:
        if key not in data:
            raise IntentError(f"{path}: no {key}")
    cell = data["cell"]
    if not isinstance(cell, str) or not cell.startswith("egmull__"):
        raise IntentError(f"{path}: cell {cell!r} is no egmull cell name")

    ports = {}
    if not isinstance(data["ports"], list) or not data["ports"]:
        raise IntentError(f"{path}: ports is a list of name and kind")
    for entry in data["ports"]:
        if not isinstance(entry, dict):
            raise IntentError(f"{path}: port {entry!r} is not a mapping")
        where = f"{path}: port {entry.get('name', '(no name)')}"
        unknown(entry, PORT_FIELDS, where)
        if entry.get("kind") not in PORT_KINDS:
            raise IntentError(f"{where}: kind must be one of {', '.join(PORT_KINDS)}")
        if not isinstance(entry.get("name"), str) or entry["name"] in ports:
            raise IntentError(f"{where}: a port needs its own name")
        ports[entry["name"]] = entry["kind"]

    if not isinstance(data["specs"], list) or not data["specs"]:
        raise IntentError(f"{path}: specs is a list with at least one spec")
    intent = Intent(cell, ports, path=path)
    for index, entry in enumerate(data["specs"], 1):
        intent.specs.append(parse_spec(entry, index, path))
    return intent


def parse_spec(entry, index, path):
    if not isinstance(entry, dict):
        raise IntentError(f"{path}: spec {index} is not a mapping")
    name = entry.get("name")
    where = f"{path}: spec {name}" if isinstance(name, str) else f"{path}: spec {index} (no name)"
    unknown(entry, SPEC_REQUIRED + SPEC_OPTIONAL, where)
    for key in SPEC_REQUIRED:
        if key not in entry:
            raise IntentError(f"{where}: no {key}")
        if not isinstance(entry[key], str) or not entry[key].strip():
            raise IntentError(f"{where}: {key} must be text")
    for key in ("name", "measure", "testbench"):
        if not WORD.match(entry[key]):
            raise IntentError(f"{where}: {key} {entry[key]!r} must be lower case letters, digits and _")
    if entry["analysis"] not in ANALYSES:
        raise IntentError(f"{where}: analysis must be one of {', '.join(ANALYSES)}")

    # Limits
    if "max" not in entry and "min" not in entry:
        raise IntentError(f"{where}: no max or min")
    for key in ("max", "min"):
        if key in entry and not number(entry[key]):
            raise IntentError(f"{where}: {key} must be a number")
    if "corners" in entry:
        corners = entry["corners"]
        if (not isinstance(corners, list) or not corners
                or not all(isinstance(c, str) for c in corners) or len(set(corners)) != len(corners)):
            raise IntentError(f"{where}: corners must be a list of distinct corner names")
    if "own" in entry and not isinstance(entry["own"], bool):
        raise IntentError(f"{where}: own must be true or false")
    if "reason" in entry and not entry.get("own"):
        raise IntentError(f"{where}: reason is only read for an own row; a locked row has its reason in {LIMITS}")
    if "reason" in entry and (not isinstance(entry["reason"], str) or not entry["reason"].strip()):
        raise IntentError(f"{where}: reason must be text")
    if "samples" in entry and (not isinstance(entry["samples"], int) or isinstance(entry["samples"], bool)
                               or entry["samples"] < 1):
        raise IntentError(f"{where}: samples must be a positive whole number")

    # The meas line belongs to the intents deck alone
    on_deck = entry["testbench"] == DECK_BENCH
    if on_deck and "meas" not in entry:
        raise IntentError(f"{where}: no meas, which a spec on the {DECK_BENCH} bench needs")
    if not on_deck and "meas" in entry:
        raise IntentError(f"{where}: meas is only read for the {DECK_BENCH} bench, "
                          f"and {entry['testbench']} has its own deck")
    if on_deck and not isinstance(entry["meas"], str):
        raise IntentError(f"{where}: meas must be one .meas line")

    return Spec(**entry, path=path)


def read_all(root="."):
    paths = sorted(glob.glob(INTENTS, root_dir=root))
    if not paths:
        raise IntentError(f"no intent files match {INTENTS}")
    intents = [load(os.path.join(root, path), path) for path in paths]

    names = {}
    for intent in intents:
        folder = os.path.basename(os.path.dirname(intent.path))
        if intent.cell != folder:
            raise IntentError(f"{intent.path}: cell {intent.cell} sits in the folder of {folder}")
        check_ports(intent, root)
        for spec in intent.specs:
            if spec.name in names:
                raise IntentError(f"{spec.path}: spec {spec.name}: also in {names[spec.name]}")
            names[spec.name] = spec.path
            if spec.testbench != DECK_BENCH:
                deck = os.path.join(root, "benches", f"{spec.testbench}.sp")
                if not os.path.isfile(deck):
                    raise IntentError(f"{spec.path}: spec {spec.name}: testbench {spec.testbench} "
                                      f"has no deck benches/{spec.testbench}.sp")
    return intents


def check_ports(intent, root):
    path = os.path.join(root, "cells", intent.cell, f"{intent.cell}.cdl")
    try:
        schematic = cdl.read(path)
    except cdl.CdlError as e:
        raise IntentError(f"{intent.path}: {e}") from None
    if sorted(schematic.ports) != sorted(intent.ports):
        raise IntentError(f"{intent.path}: ports {' '.join(intent.ports)} are not the schematic's "
                          f"{' '.join(schematic.ports)}")
    intent.order = schematic.ports


# LOCKED ROWS

def read_rows(path):
    try:
        with open(path, "rb") as f:
            limits = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise IntentError(f"{path}: cannot read: {e}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", [])}
    return rows, corners


def disagreements(spec, row, corners):
    """What of the spec differs from the locked row of the same name."""
    found = []
    figure = f"{spec.testbench}.{spec.measure}"
    if row["figure"] != figure:
        found.append(f"figure {figure} against {row['figure']}")
    for key in ("max", "min"):
        mine, locked = getattr(spec, key), row.get(key)
        if (mine is None) != (locked is None) or (mine is not None and float(mine) != float(locked)):
            found.append(f"{key} {mine} against {locked}")
    if spec.unit != row.get("unit"):
        found.append(f"unit {spec.unit} against {row.get('unit')}")
    mine, locked = spec.corners or corners, row.get("corners", corners)
    if sorted(mine) != sorted(locked):
        found.append(f"corners {', '.join(mine)} against {', '.join(locked)}")
    if spec.samples != row.get("samples"):
        found.append(f"samples {spec.samples} against {row.get('samples')}")
    return found


def check_rows(intents, limits_path):
    rows, corners = read_rows(limits_path)
    errors = []
    for intent in intents:
        for spec in intent.specs:
            where = f"{spec.path}: spec {spec.name}"
            stray = [c for c in spec.corners or [] if c not in corners]
            if stray:
                errors.append(f"{where}: no corner {', '.join(stray)} in {limits_path}")
            elif spec.own and spec.name in rows:
                errors.append(f"{where}: an own row may not take the name of a locked row in {limits_path}")
            elif spec.own:
                if spec.corners and sorted(spec.corners) != sorted(corners) and not spec.reason:
                    errors.append(f"{where}: an own row that leaves corners out needs a reason")
            elif spec.name not in rows:
                errors.append(f"{where}: no row of that name in {limits_path}")
            else:
                errors += [f"{where}: {text} in {limits_path}"
                           for text in disagreements(spec, rows[spec.name], corners)]
    if errors:
        raise IntentError("\n".join(errors))


# DECK

@dataclass
class Measure:
    name: str      # the .meas result, in seconds
    figure: str    # the printed figure, in the spec's unit
    scale: str
    body: str


def deck_measures(intent):
    """The deck's measures of one cell, each once, in the order of the file."""
    measures = {}
    for spec in intent.specs:
        if spec.testbench != DECK_BENCH:
            continue
        where = f"{spec.path}: spec {spec.name}"
        m = MEAS.match(spec.meas.strip())
        if not m:
            raise IntentError(f"{where}: meas must read .meas tran NAME trig ... targ ...")
        name, body = m.group(1), m.group(2)
        if not re.search(r"\btrig\b", body, re.IGNORECASE) or not re.search(r"\btarg\b", body, re.IGNORECASE):
            raise IntentError(f"{where}: meas needs a trig and a targ")
        if spec.unit not in TIME_UNITS:
            raise IntentError(f"{where}: a delay is printed in one of {', '.join(TIME_UNITS)}, not {spec.unit}")
        if spec.measure != f"{name}_{spec.unit}":
            raise IntentError(f"{where}: measure {spec.measure} must be the .meas name {name} "
                              f"and the unit, {name}_{spec.unit}")
        nodes = {intent.node(port) for port, kind in intent.ports.items() if kind.startswith("signal")}
        stray = sorted(set(NODE.findall(body)) - nodes)
        if stray:
            raise IntentError(f"{where}: meas probes {', '.join(stray)}, which is no node of "
                              f"{intent.cell} on the deck ({', '.join(sorted(nodes))})")
        measure = Measure(name, spec.measure, TIME_UNITS[spec.unit], body)
        if spec.measure in measures and measures[spec.measure].body != body:
            raise IntentError(f"{where}: {spec.measure} is measured twice with different lines")
        measures[spec.measure] = measure
    return list(measures.values())


def deck(intents):
    placed = [(intent, deck_measures(intent)) for intent in intents]
    placed = [(intent, measures) for intent, measures in placed if measures]
    if not placed:
        raise IntentError(f"no spec names the {DECK_BENCH} testbench, so there is no deck to write")
    figures = [m.figure for _, measures in placed for m in measures]
    doubled = sorted({f for f in figures if figures.count(f) > 1})
    if doubled:
        raise IntentError(f"figure {', '.join(doubled)} is printed by more than one cell")

    # Brace expressions of the meas lines become control vectors
    levels = {}
    for _, measures in placed:
        for m in measures:
            for expression in EXPRESSION.findall(m.body):
                levels.setdefault(expression, f"level{len(levels) + 1}")

    def control(m):
        body = EXPRESSION.sub(lambda e: f"$&{levels[e.group(1)]}", m.body)
        return f"meas tran {m.name} {body}"

    out = [
        f"* egmull intents bench, generated by `egmull intent` from {INTENTS}",
        "* Generated file: do not edit. Change the cells' intent files and run `egmull intent` again.",
        "",
        ".options gmin=1e-15",
        "",
        "* TIMING",
        "* Every input rises at tstart and falls one phase later.  The estimate runs",
        "* with a 1 ms phase and a coarse TMAX.  The measurement then sets the phase",
        "* to 1.5 times the slowest delay found and TMAX to a twentieth of the input",
        "* edge or of the fastest delay, whichever is shorter.  A TMAX fixed for the",
        "* 1.8 V edges would take about 10^8 steps at the slow 0.5 V corners.",
        f".param tedge={EDGE}",
        ".param tstart=200p",
        ".param tphase=1m",
        ".param tperiod={2*(tedge + tphase)}",
        ".param tstop={tstart + tperiod}",
        "",
        ".csparam tedge={tedge}",
        ".csparam tstart={tstart}",
        ".csparam tstop={tstop}",
    ]
    out += [f".csparam {name}={{{expression}}}" for expression, name in levels.items()]
    out += ["", "* BENCH", "VPWR vpwr 0 {vdd}"]

    saved = []
    for intent, measures in placed:
        out += ["", f"* {intent.cell.upper()}"]
        for port in intent.order:
            if intent.ports[port] == "signal in":
                node = intent.node(port)
                out.append(f"V{node} {node} 0 PULSE(0 {{vdd}} {{tstart}} {{tedge}} {{tedge}} {{tphase}} {{tperiod}})")
        nodes = " ".join(intent.node(port) for port in intent.order)
        out.append(f"X{intent.short} {nodes} {intent.cell}")
        for port in intent.order:
            if intent.ports[port] == "signal out":
                node = intent.node(port)
                out.append(f"C{node} {node} 0 20f")
        for m in measures:
            saved += [n for n in NODE.findall(m.body) if n not in saved]

    every = [m for _, measures in placed for m in measures]

    # One run of each .meas, though it may print in two units
    runs = {}
    for m in every:
        if m.name in runs and runs[m.name].body != m.body:
            raise IntentError(f".meas {m.name} is written twice with different lines")
        runs.setdefault(m.name, m)
    runs = list(runs.values())
    out += [
        "",
        f".save {' '.join(f'v({n})' for n in saved)}",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* ESTIMATE",
        "tran 10n $&tstop 0 10u",
    ]
    out += [f"{control(m)} >> estimate.txt" for m in runs]
    out.append(f"let slowest = {runs[0].name}")
    out.append(f"let fastest = {runs[0].name}")
    for m in runs[1:]:
        out.append(f"let slowest = max(slowest, {m.name})")
        out.append(f"let fastest = min(fastest, {m.name})")
    out += [
        "",
        "* A string keeps the second run's timing, because destroy takes the",
        "* estimate's vectors and the .csparam copies keep their 1 ms values.",
        "let phase = 1.5*slowest",
        "let tmax = min(tedge, fastest)/20",
        "let stop = tstart + 2*(tedge + phase)",
        "set phase = \"$&phase\"",
        "set tmax = \"$&tmax\"",
        "set stop = \"$&stop\"",
        "echo \"intents estimate: slowest $&slowest s, fastest $&fastest s, tmax $tmax s, stop $stop s\"",
        "setplot const",
        "destroy all",
        "alterparam tphase = $phase",
        "reset",
        "",
        "* MEASURE",
        "tran 1p $stop 0 $tmax",
    ]
    out += [f"{control(m)} >> measure.txt" for m in runs]
    for m in every:
        out.append(f"let {m.figure} = {m.name}*{m.scale}")
        out.append(f"echo \"{m.figure} = $&{m.figure}\"")
    out.append(".endc")
    return "\n".join(out) + "\n"


# AGAINST LIBERTY
EDGE_WORD = re.compile(r"\b(trig|targ)\s+v\((\w+)\).*?\b(rise|fall)\s*=", re.IGNORECASE)
SIM_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
SIM_FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
TIME_FACTORS = {"ns": 1.0, "ps": 1e-3, "us": 1e3}     # Liberty's time unit is 1 ns


def arc_of(intent, spec):
    """(input pin, output pin, output edge) of a delay spec on the intents bench."""
    found = {}
    for kind, node, edge in EDGE_WORD.findall(spec.meas):
        pins = [port for port in intent.ports if intent.node(port) == node]
        if len(pins) != 1:
            raise IntentError(f"{spec.path}: spec {spec.name}: {node} is no pin of {intent.cell}")
        found[kind.lower()] = (pins[0], edge.lower())
    if set(found) != {"trig", "targ"}:
        raise IntentError(f"{spec.path}: spec {spec.name}: cannot read the trig and targ edges of its meas")
    return found["trig"][0], found["targ"][0], found["targ"][1]


def sim_figures(text, bench, corner):
    """Figures of one bench at one corner from what `signoff sim` prints."""
    for line in text.splitlines():
        m = SIM_LINE.match(line.strip())
        if not m or (m.group(1), m.group(2)) != (bench, corner):
            continue
        figures = {}
        for word in m.group(3).split(", "):
            figure = SIM_FIGURE.match(word.strip())
            if not figure:
                raise IntentError(f"{bench} at {corner}: cannot read the figure '{word}'")
            figures[figure.group(1)] = float(figure.group(2))
        return figures
    raise IntentError(f"{bench} at {corner}: no line of figures in the simulation's output")


def extrapolated(table, transition, load):
    """A table's value past its first transition, straight along the first two
    points as OpenSTA extrapolates; inside the table, the bilinear value."""
    index_1, index_2, rows = table
    if transition >= index_1[0]:
        return liberty.lookup(table, transition, load)
    first = liberty.lookup(table, index_1[0], load)
    second = liberty.lookup(table, index_1[1], load)
    return first + (transition - index_1[0]) * (second - first) / (index_1[1] - index_1[0])


def liberty_delay(library, cell, output, related, edge, transition=EDGE_NS * SLEW_SHARE, load=LOAD_PF):
    """The slowest delay of a cell's arcs from one pin to an output edge, in ns."""
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise IntentError(f"{cell}: the Liberty holds {len(groups)} cells of that name")
    pins = groups[0].find("pin", output)
    if len(pins) != 1:
        raise IntentError(f"{cell}: the Liberty holds {len(pins)} pins {output}")
    values = []
    for timing in pins[0].find("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        for table in timing.find(f"cell_{edge}"):
            values.append(extrapolated(liberty.read_table(table), transition, load))
    if not values:
        raise IntentError(f"{cell}: no cell_{edge} table from {related} to {output} in the Liberty")
    return max(values)


def against_liberty(figure, spec, library_delay_ns, tolerance):
    """Problems of one delay figure against the Liberty value at its point."""
    value_ns = figure * TIME_FACTORS[spec.unit]
    problems = []
    if abs(value_ns - library_delay_ns) > tolerance * library_delay_ns:
        problems.append(f"{spec.name}: the bench gives {value_ns:.4g} ns, the Liberty {library_delay_ns:.4g} ns, "
                        f"more than {tolerance:.0%} apart")
    limit = spec.max * TIME_FACTORS[spec.unit] if spec.max is not None else None
    if limit is not None and library_delay_ns > limit:
        problems.append(f"{spec.name}: the Liberty gives {library_delay_ns:.4g} ns, past the row's {spec.max} {spec.unit}")
    return problems


# OWN ROWS

def toml_text(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_text(item) for item in value) + "]"
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return str(value)


def own_rows(intents):
    """The signoff rows of every own spec, as TOML."""
    out = [
        f"# egmull's own rows, generated by `egmull intent` from {INTENTS}",
        "# Generated file: do not edit. Change the cells' intent files and run `egmull intent` again.",
    ]
    for intent in intents:
        for spec in intent.specs:
            if not spec.own:
                continue
            fields = [("name", spec.name), ("figure", f"{spec.testbench}.{spec.measure}")]
            fields += [(key, getattr(spec, key)) for key in ("max", "min") if getattr(spec, key) is not None]
            fields += [("unit", spec.unit), ("about", " ".join(spec.text.split()))]
            if spec.corners:
                fields.append(("corners", spec.corners))
            if spec.samples:
                fields.append(("samples", spec.samples))
            if spec.reason:
                fields.append(("reason", " ".join(spec.reason.split())))
            out += ["", "[[spec]]"] + [f"{key} = {toml_text(value)}" for key, value in fields]
    return "\n".join(out) + "\n"


# COMMAND

def main(argv):
    parser = argparse.ArgumentParser(
        prog="egmull intent",
        description=f"Reads every {INTENTS}, holds each spec to the locked row of its name in {LIMITS}, "
                    f"and writes the intents bench and the own rows ({ROWS}).")
    parser.add_argument("-o", "--output", default=DECK, help=f"deck to write (default {DECK})")
    parser.add_argument("-r", "--rows", default=ROWS, help=f"own rows to write (default {ROWS})")
    args = parser.parse_args(argv)
    try:
        intents = read_all(".")
        check_rows(intents, LIMITS)
        written = {args.output: deck(intents), args.rows: own_rows(intents)}
    except IntentError as e:
        print(f"egmull intent: {e}", file=sys.stderr)
        return 1
    for path, text in written.items():
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(path, "w") as f:
            f.write(text)
    return 0
