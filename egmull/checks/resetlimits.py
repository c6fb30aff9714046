import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from .. import char, liberty

CELL = "egmull__c2r_1"
CLEAR = "R"
RELATED = ("A", "B")
HELD_ONES = ({"A": 0, "B": 1}, {"A": 1, "B": 0})
LOADS = (1e-15, 20e-15)           # besides the output's max_capacitance
SAME = 1e-6                       # transitions this close, relatively, are one point

# VERDICTS
# As the characteriser defines them: a cleared or standing output stays under
# half the supply and ends under a tenth of it; a released output crosses
# half the supply, stays above it and ends above nine tenths.
HALF = 0.5
LOW_END = 0.1
HIGH_END = 0.9

# Each phase of a run lasts SETTLE times the cell's slowest Liberty delay at
# the heaviest load and the slowest ramp of the run, so that an output still
# creeping after a marginal pulse or release has time to show it.  TMAX is
# the smaller of an eighth of the run's fastest ramp and a thousandth of a
# phase: with a quarter and a 400th, 3.75 us at sf_n40C_0v50, a pulse that
# clears the held 1 at 2 us and finer left it set.
SETTLE = 10
STEPS_PER_RAMP = 8
STEPS_PER_SETTLE = 1000
APEX = 1e-6                       # a triangular pulse's flat top, in ramps (PWL times must increase)
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}
CASE_FIELDS = ("before", "peak", "low", "end")
UNMEASURED = -1e30
SWEPT = "any_edge_"                # the prefix of a figure over every transition up to max_transition


class ResetError(Exception):
    pass


# THE LIBERTY'S CONSTRAINTS
@dataclass
class Limits:
    vdd: float
    pulse: tuple                        # (clear pin's transitions, widths), s; one width and no index if scalar
    max_capacitance: float              # F
    tables: dict                        # (kind, related) -> (related index, clear index, values), s
    slew_span: float                    # share of the swing that a table transition spans
    delays: list                        # Y's delay tables, each (transitions, loads, delays), s and F
    falls: dict                         # pin -> its falling transitions in the delay tables, up to max_transition, s
    edges: tuple                        # the clear pin's transitions of either edge in the delay tables, s


def unit_of(text, known, what):
    if text.lower() not in known:
        raise ResetError(f"the Liberty's {what} reads '{text}'")
    return known[text.lower()]


def attribute(group, name, where):
    if name not in group.attributes:
        raise ResetError(f"{where} has no {name}")
    try:
        number = float(group.attributes[name])
    except ValueError:
        raise ResetError(f"{where}: {name} reads '{group.attributes[name]}'")
    if not math.isfinite(number):
        raise ResetError(f"{where}: {name} reads '{group.attributes[name]}'")
    return number


FALLING_TABLES = {"positive_unate": ("cell_fall",), "negative_unate": ("cell_rise",),
                  "non_unate": ("cell_rise", "cell_fall")}
EITHER_TABLES = ("cell_rise", "cell_fall")


def read_pulse(group, time_unit, where):
    """min_pulse_width as (transitions, widths) in s: one width and no transitions for a scalar."""
    values = [x for text in group.complex.get("values", [[]])[0] for x in liberty.numbers(text)]
    index = liberty.numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else []
    if not values or len(values) != max(1, len(index)):
        raise ResetError(f"{where}: the min_pulse_width holds {len(values)} values for {len(index)} transitions")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ResetError(f"{where}: the min_pulse_width's transitions do not rise")
    return [x * time_unit for x in index], [x * time_unit for x in values]


def delay_transitions(output, pin, falling, top, time_unit):
    """The input transitions of the delay tables from pin to the output, up to top: only its falls if falling."""
    found = set()
    for timing in output.find("timing"):
        if timing.attributes.get("related_pin", "") != pin:
            continue
        names = FALLING_TABLES.get(timing.attributes.get("timing_sense", ""), ()) if falling else EITHER_TABLES
        for name in names:
            for group in timing.find(name):
                found.update(liberty.read_table(group)[0])
    kept = sorted(x * time_unit for x in found if x <= top * (1 + SAME))
    if not kept:
        raise ResetError(f"{CELL} pin Y has no delay table from {pin} up to its max_transition")
    return kept


def read_limits(text):
    """c2r_1's reset constraints, its output's max_capacitance and the library's units, in s and F."""
    try:
        library = liberty.parse(text)
        cells = library.find("cell", CELL)
        if len(cells) != 1:
            raise ResetError(f"the Liberty has {len(cells)} cells {CELL}")
        cell = cells[0]
        time_text, load_text = liberty.units(library)
        time_unit = unit_of(time_text, TIME_UNITS, "time_unit")
        load_unit = unit_of(load_text, LOAD_UNITS, "capacitive_load_unit")
        vdd = attribute(library, "nom_voltage", "the library")
        lower = attribute(library, "slew_lower_threshold_pct_fall", "the library")
        upper = attribute(library, "slew_upper_threshold_pct_fall", "the library")
        derate = attribute(library, "slew_derate_from_library", "the library")
        clear = cell.one("pin", CLEAR)
        output = cell.one("pin", "Y")
        max_capacitance = attribute(output, "max_capacitance", f"{CELL} pin Y") * load_unit

        tables, pulses = {}, []
        for timing in clear.find("timing"):
            kind = timing.attributes.get("timing_type", "")
            related = timing.attributes.get("related_pin", "")
            if kind == "min_pulse_width":
                pulses.append(read_pulse(timing.one("rise_constraint"), time_unit, f"{CELL} pin {CLEAR}"))
            elif kind in ("recovery_falling", "removal_falling"):
                index_1, index_2, rows = liberty.read_table(timing.one("fall_constraint"))
                key = (kind.split("_")[0], related)
                if key in tables:
                    raise ResetError(f"{CELL} pin {CLEAR}: two {kind} groups against {related}")
                tables[key] = ([x * time_unit for x in index_1], [x * time_unit for x in index_2],
                               [[x * time_unit for x in line] for line in rows])
        if len(pulses) != 1:
            raise ResetError(f"{CELL} pin {CLEAR}: {len(pulses)} min_pulse_width groups")
        for kind in ("recovery", "removal"):
            for related in RELATED:
                if (kind, related) not in tables:
                    raise ResetError(f"{CELL} pin {CLEAR}: no {kind}_falling table against {related}")

        falls, edges = {}, ()
        for pin in (*RELATED, CLEAR):
            top = attribute(cell.one("pin", pin), "max_transition", f"{CELL} pin {pin}")
            falls[pin] = delay_transitions(output, pin, True, top, time_unit)
            if pin == CLEAR:
                edges = tuple(delay_transitions(output, pin, False, top, time_unit))

        delays = []
        for timing in output.find("timing"):
            for name in ("cell_rise", "cell_fall"):
                for group in timing.find(name):
                    index_1, index_2, rows = liberty.read_table(group)
                    delays.append(([x * time_unit for x in index_1], [x * load_unit for x in index_2],
                                   [[x * time_unit for x in line] for line in rows]))
        if not delays:
            raise ResetError(f"{CELL} pin Y has no delay table")
    except liberty.LibertyError as e:
        raise ResetError(f"{CELL}: {e}")
    return Limits(vdd, pulses[0], max_capacitance, tables, (upper - lower) / 100 / derate, delays, falls, edges)


def settle(limits, transition):
    """SETTLE times Y's slowest delay at the heaviest load of the tables and the given input transition, s."""
    slowest = max(liberty.lookup(table_, min(max(transition, table_[0][0]), table_[0][-1]), table_[1][-1])
                  for table_ in limits.delays)
    if not slowest > 0:
        raise ResetError(f"{CELL} pin Y's delay tables give no positive delay at {transition:.4g} s")
    return SETTLE * slowest


def same(a, b):
    return abs(a - b) <= SAME * max(abs(a), abs(b))


# CASES
# The tables' own points, each at 1 fF, 20 fF and max_capacitance, give the
# rows of the tables.  Every falling transition of the delay tables up to the
# pins' max_transition (the clear pin's transitions of either edge for the
# pulse) gives the rows of any edge, with each constraint read from its table
# as a timing tool reads it.  Off the tables' points a case runs at the load
# that the characteriser searches its kind at: recovery at max_capacitance,
# removal at 1 fF and the pulse at both.  The edges that store the pulse's 1
# take the pulse's own transition, since a run's TMAX follows its fastest
# ramp.
OFF_TABLE_LOADS = {"recovery": ("heavy",), "removal": ("light",), "pulse": ("light", "heavy")}
@dataclass
class Case:
    kind: str                           # pulse, recovery or removal
    related: str                        # the falling input (pulse: the clear pin)
    side: dict                          # the other inputs' levels
    related_transition: float           # s (pulse: of the edges that store the 1)
    clear_transition: float             # s
    value: float                        # the Liberty's constraint, s
    load: float                         # F
    tabled: bool = True                 # at a point of its own table

    def label(self):
        side = " ".join(f"{pin}{level}" for pin, level in sorted(self.side.items()))
        if self.kind == "pulse":
            what = f"pulse of {self.value:.4g} s on held {side}"
        else:
            what = f"{self.kind} of {self.value:.4g} s against {self.related} ({side})"
        where = "" if self.tabled else ", off the table's points"
        return (f"{what}, transitions {self.related_transition:.4g} and {self.clear_transition:.4g} s, "
                f"load {self.load * 1e15:.4g} fF{where}")


def cases(limits):
    loads = sorted(set(LOADS + (limits.max_capacitance,)))
    named = {"light": min(LOADS), "heavy": limits.max_capacitance}
    off = {kind: sorted({named[name] for name in names}) for kind, names in OFF_TABLE_LOADS.items()}
    result = []
    for kind in ("recovery", "removal"):
        for related in RELATED:
            table_ = limits.tables[kind, related]
            index_1, index_2, rows = table_
            side = {pin: 1 for pin in RELATED if pin != related}
            for i, related_transition in enumerate(index_1):
                for j, clear_transition in enumerate(index_2):
                    for load in loads:
                        result.append(Case(kind, related, side, related_transition, clear_transition,
                                           rows[i][j], load))
            for related_transition in limits.falls[related]:
                for clear_transition in limits.falls[CLEAR]:
                    if (any(same(related_transition, x) for x in index_1)
                            and any(same(clear_transition, y) for y in index_2)):
                        continue
                    value = liberty.read_2d(table_, related_transition, clear_transition)
                    for load in off[kind]:
                        result.append(Case(kind, related, side, related_transition, clear_transition, value,
                                           load, tabled=False))
    fastest = min(min(index_2) for _, index_2, _ in limits.tables.values())
    index, widths = limits.pulse
    tabled = index or [fastest]
    for side in HELD_ONES:
        for transition in tabled:
            width = liberty.read_1d(index, widths, transition)
            for load in loads:
                result.append(Case("pulse", CLEAR, side, transition, transition, width, load))
        for transition in limits.edges:
            if any(same(transition, x) for x in tabled):
                continue
            width = liberty.read_1d(index, widths, transition)
            for load in off["pulse"]:
                result.append(Case("pulse", CLEAR, side, transition, transition, width, load, tabled=False))
    return result


def number(value):
    return f"{value:.6g}"


# DECK
def source(pin):
    p = pin.lower()
    return (f"V{p} {p} 0 PWL(0 {{{p}0*vdd}} {{{p}t1}} {{{p}0*vdd}} {{{p}t1 + {p}r1}} {{{p}1*vdd}} "
            f"{{{p}t2}} {{{p}1*vdd}} {{{p}t2 + {p}r2}} {{{p}2*vdd}})")


def schedule(case, limits):
    """Each input's levels (in supplies) and edges (start, ramp), the window's start, the run's end and TMAX.

    A pulse starts from every input low, raises A and B to store a 1 and
    lowers one of them again before the pulse.  Recovery and removal start
    from the operating point with every input high, where the clear pin holds
    the output low.  Edges are placed by their 50 % points, and the first
    starts at once, since the operating point is at rest.
    """
    wait = settle(limits, max(case.related_transition, case.clear_transition))
    ramp_related = case.related_transition / limits.slew_span
    ramp_clear = case.clear_transition / limits.slew_span
    levels, edges = {}, {}
    if case.kind == "pulse":
        if not case.value > 0:
            raise ResetError(f"{case.label()}: the pulse has no width")
        start = ramp_related
        held = start + ramp_related + wait
        for pin in RELATED:
            levels[pin] = (0, 1, case.side[pin])
            edges[pin] = ((start, ramp_related), (held, ramp_related))
        rise = held + ramp_related + wait
        if case.value > ramp_clear:
            levels[CLEAR] = (0, 1, 0)
            edges[CLEAR] = ((rise - ramp_clear / 2, ramp_clear), (rise + case.value - ramp_clear / 2, ramp_clear))
        else:
            # Narrower than its ramp, the pulse is a triangle with both edges at
            # the ramp's slope, whose apex stops short of the supply.
            apex = (case.value + ramp_clear) / (2 * ramp_clear)
            up = (rise - ramp_clear / 2, case.value / 2 + ramp_clear / 2)
            levels[CLEAR] = (0, apex, 0)
            edges[CLEAR] = (up, (sum(up) + APEX * ramp_clear, apex * ramp_clear))
        look, window = rise - ramp_clear / 2, rise + case.value
        end = window + ramp_clear + wait
        fastest = min(ramp_related, ramp_clear, case.value)
    else:
        base = abs(case.value) + ramp_related + ramp_clear
        release, fall = (base, base + case.value) if case.kind == "recovery" else (base + case.value, base)
        end = max(release, fall) + max(ramp_related, ramp_clear) + wait
        for pin in RELATED:
            levels[pin] = (1, 0, 0) if pin == case.related else (1, 1, 1)
            edges[pin] = ((fall - ramp_related / 2, ramp_related), (end + wait, ramp_related))
        levels[CLEAR] = (1, 0, 0)
        edges[CLEAR] = ((release - ramp_clear / 2, ramp_clear), (end + wait, ramp_clear))
        look = min(release - ramp_clear / 2, fall - ramp_related / 2)
        window = release if case.kind == "recovery" else look
        fastest = min(ramp_related, ramp_clear)
    tmax = min(fastest / STEPS_PER_RAMP, wait / STEPS_PER_SETTLE)
    return levels, edges, look, window, end, tmax


def case_lines(index, case, limits):
    levels, edges, look, window, end, tmax = schedule(case, limits)
    half = number(HALF * limits.vdd)
    lines = [f"* case {index}: {case.label()}"]
    for pin in (*RELATED, CLEAR):
        p = pin.lower()
        lines += [f"alterparam {p}{k}={number(level)}" for k, level in enumerate(levels[pin])]
        (t1, r1), (t2, r2) = edges[pin]
        lines += [f"alterparam {p}t1={number(t1)}", f"alterparam {p}r1={number(r1)}",
                  f"alterparam {p}t2={number(t2)}", f"alterparam {p}r2={number(r2)}"]
    lines += [f"alterparam cload={number(case.load)}", "reset",
              f"tran {number(tmax)} {number(end)} 0 {number(tmax)}",
              f"let before = {UNMEASURED}", f"meas tran before find v(y) at={number(look)}",
              f"let inside = time ge {number(window)}",
              f"let peak = vecmax(v(y)*inside - {number(10 * limits.vdd)}*(1 - inside))",
              "let yend = v(y)[length(v(y)) - 1]",
              f"let cross = {UNMEASURED}",
              f"meas tran cross when v(y)={half} rise=1 td={number(window)}",
              "if cross gt 0",
              "let after = time ge cross",
              f"let low = vecmin(v(y)*after + {number(10 * limits.vdd)}*(1 - after))",
              "else",
              "let low = peak",
              "end",
              f'echo "case {index} before=$&before peak=$&peak low=$&low end=$&yend"',
              "destroy all"]
    return lines


def deck(case_list, limits, corner_name, header, netlist):
    lines = [f"egmull {CELL} reset constraints of the Liberty at {corner_name}",
             f".include {header}", f".include {netlist}"]
    for pin in (*RELATED, CLEAR):
        p = pin.lower()
        lines.append(f".param {p}0=0 {p}1=0 {p}2=0 {p}t1=1 {p}r1=1 {p}t2=3 {p}r2=1")
        lines.append(source(pin))
    lines += [".param cload=1f", "VPWR vpwr 0 {vdd}", f"XDUT a b r y vpwr 0 vpwr 0 {CELL}", "CL y 0 {cload}",
              ".save v(y)", ".control", "set num_threads=1"]
    for index, case in enumerate(case_list):
        lines += case_lines(index, case, limits)
    lines += ['echo "done"', ".endc", ".end", ""]
    return "\n".join(lines)


# LOG
def read_log(text, case_list, vdd):
    """Each case's levels in percent of the supply, or ResetError naming the first that is missing."""
    if re.search(r"simulation\(s\) aborted|timestep too small", text, re.IGNORECASE):
        raise ResetError("a transient stopped early (timestep too small)")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "case":
            continue
        if len(words) != 2 + len(CASE_FIELDS) or not words[1].isdigit() or int(words[1]) >= len(case_list):
            raise ResetError(f"garbled line '{line.strip()}'")
        values = {}
        for word, name in zip(words[2:], CASE_FIELDS):
            key, _, figure = word.partition("=")
            if key != name:
                raise ResetError(f"garbled line '{line.strip()}'")
            try:
                value = float(figure)
            except ValueError:
                raise ResetError(f"case {words[1]}: {name} reads '{figure}'")
            if not math.isfinite(value) or value <= UNMEASURED / 2:
                raise ResetError(f"case {words[1]} ({case_list[int(words[1])].label()}): {name} was not measured")
            values[name] = 100 * value / vdd
        found[int(words[1])] = values
    for index, case in enumerate(case_list):
        if index not in found:
            raise ResetError(f"case {index} ({case.label()}): no result in the log")
    if not re.search(r"^done\s*$", text, re.MULTILINE):
        raise ResetError("the log ends before the deck's last line")
    return found


def judge(case_list, found):
    """The figures of the rows: the worst level of each kind, in percent of the supply.

    Each is taken over the cases at the points of the tables, and again, with
    the name prefixed by SWEPT, over every case.
    """
    figures = {}
    for index, case in enumerate(case_list):
        values = found[index]
        if case.kind == "pulse":
            if values["before"] < 100 * HIGH_END:
                raise ResetError(f"case {index} ({case.label()}): the stored 1 stands at "
                                 f"{values['before']:.3g} % before the pulse")
        elif values["before"] > 100 * LOW_END:
            raise ResetError(f"case {index} ({case.label()}): the output stands at "
                             f"{values['before']:.3g} % under the clear pin")
        if case.kind == "recovery":
            worst = {"recovery_low_pct": (min, values["low"]), "recovery_end_pct": (min, values["end"])}
        else:
            worst = {f"{case.kind}_peak_pct": (max, values["peak"]), f"{case.kind}_end_pct": (max, values["end"])}
        for name, (pick, value) in worst.items():
            for key in ([name, SWEPT + name] if case.tabled else [SWEPT + name]):
                figures[key] = pick(figures[key], value) if key in figures else value
    return figures


def verdict(case, values):
    if case.kind == "recovery":
        return values["low"] > 100 * HALF and values["end"] > 100 * HIGH_END
    return values["peak"] < 100 * HALF and values["end"] < 100 * LOW_END


# COMMAND
def run(lib_path, corner_name, header, netlist, run_dir):
    try:
        with open(lib_path) as f:
            limits = read_limits(f.read())
    except OSError as e:
        raise ResetError(f"cannot read {lib_path}: {e.strerror}")
    case_list = cases(limits)
    try:
        log_text = char.run_ngspice(deck(case_list, limits, corner_name, header, netlist), run_dir, corner_name,
                                    name="resetlimits")
    except char.CharError as e:
        raise ResetError(str(e))
    found = read_log(log_text, case_list, limits.vdd)
    return limits, case_list, found, judge(case_list, found)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ResetError(f"{name} is not set (run this as a signoff bench)")
    return value


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egmull.checks.resetlimits",
                                 description=f"Simulate {CELL}'s reset constraints, as the corner's Liberty "
                                             "states them, at 1 fF, 20 fF and max_capacitance, at the points of "
                                             "the tables and at every transition of the delay tables.")
    ap.add_argument("--lib-dir", default="lib")
    args = ap.parse_args(argv)
    try:
        corner_name = environment("SIGNOFF_CORNER")
        limits, case_list, found, figures = run(
            os.path.join(args.lib_dir, f"egmull__{corner_name}.lib"), corner_name,
            environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_DIR"))
    except ResetError as e:
        print(f"resetlimits: {e}", file=sys.stderr)
        return 1
    for index, case in enumerate(case_list):
        values = found[index]
        state = "holds" if verdict(case, values) else "FAILS"
        print(f"case {index} {state}: {case.label()}; before {values['before']:.4g} %, peak {values['peak']:.4g} %, "
              f"low {values['low']:.4g} %, end {values['end']:.4g} %")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
