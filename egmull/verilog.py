import argparse
import itertools
import math
import os
import re
import sys

from . import liberty, logic

CORNER = "tt_025C_0v50"           # the library's typical corner
TRANSITION_INDEX = 2              # of 0..4, whose transitions scale with the corner
LOAD_INDEX = 2
LOAD_PF = 0.008                   # the load at LOAD_INDEX, the same at every corner
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
EDGES = ("rise", "fall")


class VerilogError(Exception):
    pass


# LIBERTY
def read_library(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise VerilogError(f"cannot read {path}: {e.strerror}")
    try:
        return liberty.parse(text)
    except liberty.LibertyError as e:
        raise VerilogError(f"{path}: {e}")


def cell_group(library, cell, path):
    found = library.find("cell", cell)
    if not found:
        raise VerilogError(f"{cell}: {path} holds no such cell")
    if len(found) > 1:
        raise VerilogError(f"{cell}: {path} holds {len(found)} cells of that name")
    return found[0]


def pin_group(group, cell, pin):
    found = group.find("pin", pin)
    if len(found) != 1:
        raise VerilogError(f"{cell}: the Liberty has {len(found)} pins {pin}")
    return found[0]


def statetable_rows(text):
    return [" ".join(row.split()) for row in text.replace("\\\n", " ").split(",")]


def check_logic(group, cell, cell_logic):
    """The Liberty's pins and logic must be those of logic.py."""
    for pin in cell_logic.inputs:
        direction = pin_group(group, cell, pin).attributes.get("direction")
        if direction != "input":
            raise VerilogError(f"{cell}: pin {pin} has direction '{direction}' in the Liberty")
    for pin, level in cell_logic.constants:
        attributes = pin_group(group, cell, pin).attributes
        if attributes.get("direction") != "output":
            raise VerilogError(f"{cell}: pin {pin} has direction '{attributes.get('direction')}' in the Liberty")
        if " ".join(attributes.get("function", "").split()) != str(level):
            raise VerilogError(f"{cell}: the Liberty function '{attributes.get('function')}' of pin {pin} "
                               f"is not the constant {level}")
    if not cell_logic.output:
        return None
    output = pin_group(group, cell, cell_logic.output)
    if cell_logic.sequential:
        table = group.one("statetable").attributes.get("table", "")
        if statetable_rows(table) != logic.statetable_text(cell_logic):
            raise VerilogError(f"{cell}: the Liberty statetable '{table}' differs from the cell's logic")
    elif " ".join(output.attributes.get("function", "").split()) != cell_logic.function:
        raise VerilogError(f"{cell}: the Liberty function '{output.attributes.get('function')}' "
                           f"differs from '{cell_logic.function}'")
    return output


# DELAYS
def grid_point(table, what):
    index_1, index_2, _ = table
    if len(index_1) <= TRANSITION_INDEX or len(index_2) <= LOAD_INDEX:
        raise VerilogError(f"{what}: the table has only {len(index_1)} by {len(index_2)} points")
    if not math.isclose(index_2[LOAD_INDEX], LOAD_PF, rel_tol=1e-6):
        raise VerilogError(f"{what}: load {LOAD_INDEX} of the table is {index_2[LOAD_INDEX]:g} pF, "
                           f"not {LOAD_PF:g} pF")
    return index_1[TRANSITION_INDEX], index_2[LOAD_INDEX]


def table_delay(table, transition, load, what):
    try:
        return liberty.lookup(table, transition, load)
    except liberty.LibertyError as e:
        raise VerilogError(f"{what}: {e}")


def arc_table(timings, cell, pin, when, edge):
    what = f"{cell} pin {pin} cell_{edge}" + (f" when '{when}'" if when else "")
    matches = [timing for timing in timings
               if timing.attributes.get("related_pin") == pin and timing.attributes.get("when", "") == when]
    if len(matches) != 1:
        raise VerilogError(f"{what}: the Liberty has {len(matches)} such timing groups")
    tables = matches[0].find(f"cell_{edge}")
    if len(tables) != 1:
        raise VerilogError(f"{what}: the timing group has {len(tables)} such tables")
    try:
        return liberty.read_table(tables[0]), what
    except liberty.LibertyError as e:
        raise VerilogError(f"{what}: {e}")


def path_delays(output, cell, cell_logic):
    """Rise and fall delay of each input's path, in ns, at the stated grid point."""
    timings = output.find("timing")
    groups = logic.timing_groups(cell_logic)
    delays = {}
    for pin in cell_logic.inputs:
        for edge in EDGES:
            whens = [group.when for group in groups
                     if group.pin == pin and any(arc.output_edge == edge for arc in group.arcs)]
            if len(whens) != 1:
                raise VerilogError(f"{cell}: pin {pin} has {len(whens)} timing groups for the output's {edge}")
            table, what = arc_table(timings, cell, pin, whens[0], edge)
            delays[pin, edge] = table_delay(table, *grid_point(table, what), what)
    return delays


# LOGIC
def expression(function):
    """A Liberty function (! & | ^ and parentheses) as a Verilog expression."""
    logic.evaluate(function, {pin: 0 for pin in re.findall(r"[A-Za-z_][A-Za-z_0-9]*", function)})
    return function.replace("!", "~")


def settle(cell_logic, levels, state):
    """Next state for input levels of 0, 1 or x: known only if every resolution of x agrees."""
    choices = [(0, 1) if level == "x" else (int(level),) for level in levels]
    results = {logic.next_state(cell_logic, dict(zip(cell_logic.inputs, resolution)), state)
               for resolution in itertools.product(*choices)}
    return str(results.pop()) if len(results) == 1 else "x"


def first_row(cell_logic, vector):
    for number, (levels, _) in enumerate(cell_logic.table):
        if all(word == "-" or vector[pin] == (word == "H") for pin, word in zip(cell_logic.inputs, levels.split())):
            return number
    raise logic.LogicError(f"no statetable row covers {vector}")


def combinations(cell_logic):
    """Input levels: the known ones in statetable order, then those with x."""
    known = sorted(logic.vectors(cell_logic.inputs), key=lambda vector: first_row(cell_logic, vector))
    yield from ([str(vector[pin]) for pin in cell_logic.inputs] for vector in known)
    count = len(cell_logic.inputs)
    for unknowns in range(1, count + 1):
        for places in itertools.combinations(range(count), unknowns):
            for rest in itertools.product("01", repeat=count - unknowns):
                levels = list(rest)
                for place in places:
                    levels.insert(place, "x")
                yield levels


def udp_rows(cell_logic):
    """(input levels, current state, next state) of each UDP table row."""
    rows = []
    for levels in combinations(cell_logic):
        outcomes = [(str(state), settle(cell_logic, levels, state)) for state in (0, 1)]
        if all(state == result for state, result in outcomes):
            rows.append((levels, "?", "-"))
        elif outcomes[0][1] == outcomes[1][1]:
            rows.append((levels, "?", outcomes[0][1]))
        else:
            rows += [(levels, state, result) for state, result in sorted(outcomes, key=lambda item: item[1] == "x")]
    return rows


# TEXT
def udp_text(cell, cell_logic):
    pins = cell_logic.inputs
    out = cell_logic.output
    lines = [f"primitive {cell}_state ({out}, {', '.join(pins)});",
             f"  output {out};",
             f"  input {', '.join(pins)};",
             f"  reg {out};",
             "  table",
             f"  // {' '.join(pins)} : {out} : {out}+"]
    for levels, state, result in udp_rows(cell_logic):
        inputs = " ".join(level.ljust(len(pin)) for level, pin in zip(levels, pins))
        lines.append(f"     {inputs} : {state.ljust(len(out))} : {result};")
    lines += ["  endtable", "endprimitive", ""]
    return lines


def model_text(library, cell, path):
    cell_logic = logic.logic(cell)
    group = cell_group(library, cell, path)
    output = check_logic(group, cell, cell_logic)
    pins = cell_logic.inputs
    out = cell_logic.output

    lines = [f"// {cell} model, generated by `egmull verilog` from the {library.names[0]} Liberty; do not edit.",
             "`timescale 1ns / 1ps"]
    if cell_logic.sequential:
        lines += udp_text(cell, cell_logic)
    lines.append(f"module {cell} ({', '.join(pins + cell_logic.outputs + POWER_PINS)});")
    lines += [f"  input {pin};" for pin in pins]
    lines += [f"  output {pin};" for pin in cell_logic.outputs]
    lines += [f"  inout {pin};" for pin in POWER_PINS]
    lines += [f"  assign {pin} = 1'b{level};" for pin, level in cell_logic.constants]
    if cell_logic.sequential:
        lines.append(f"  {cell}_state state ({out}, {', '.join(pins)});")
    elif out:
        lines.append(f"  assign {out} = {expression(cell_logic.function)};")
    if out:
        delays = path_delays(output, cell, cell_logic)
        lines.append(f"  specify  // Liberty table point ({TRANSITION_INDEX}, {LOAD_INDEX}), load {LOAD_PF:g} pF")
        for pin in pins:
            rise, fall = (liberty.value(delays[pin, edge]) for edge in EDGES)
            lines.append(f"    ({pin} => {out}) = ({rise}, {fall});")
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser(prog="egmull verilog",
                                 description="Write each logic cell's Verilog model, with path delays "
                                             "from one corner's Liberty.")
    ap.add_argument("--corner", default=CORNER)
    ap.add_argument("--lib-dir", default=os.path.join("build", "lib"))
    ap.add_argument("--out", default=os.path.join("build", "verilog"))
    args = ap.parse_args(argv)
    path = os.path.join(args.lib_dir, f"{liberty.LIBRARY}__{args.corner}.lib")
    try:
        library = read_library(path)
        name = f"{liberty.LIBRARY}__{args.corner}"
        if library.names != [name]:
            raise VerilogError(f"{path}: the library is named {' '.join(library.names)}, not {name}")
        texts = {cell: model_text(library, cell, path) for cell in sorted(logic.CELLS)}
    except (VerilogError, logic.LogicError, liberty.LibertyError) as e:
        print(f"egmull verilog: {e}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for cell, text in texts.items():
        with open(os.path.join(args.out, f"{cell}.v"), "w") as f:
            f.write(text)
    return 0
