import json
import math
import os
import re

from . import logic

LIBRARY = "egmull"
OTHER_CELLS = ("egmull__tap_1", "egmull__fill_1", "egmull__fill_2")   # no logic: area and supplies only
TIME_UNIT = 1e-9
CAP_UNIT = 1e-12
POWER_UNIT = 1e-9
ENERGY_UNIT = 1e-12                                   # the load unit times 1 V squared


class LibertyError(Exception):
    pass


# WRITING
def value(number):
    return f"{number:.6g}"


def row(numbers):
    return '"' + ", ".join(value(number) for number in numbers) + '"'


def table(name, template, index_1, index_2, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} (\"{template}\") {{",
             f"{pad}  index_1 ({row([number / TIME_UNIT for number in index_1])});",
             f"{pad}  index_2 ({row([number / CAP_UNIT for number in index_2])});",
             f"{pad}  values ( \\"]
    body = [f"{pad}    {row([number / scale for number in line])}" for line in rows]
    lines.append(", \\\n".join(body) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


# LIMITS FOR A FLOW
# max_capacitance is lowered below the load index's top where a slew there
# would pass what every input of the library takes, rounded down to 0.1 fF.
CAP_STEP = 1e-16


def max_transitions(data):
    result = {}
    for cell, entry in data["cells"].items():
        for pin in logic.logic(cell).inputs:
            tops = [max(arc["transitions"]) for arc in entry["arcs"] if arc["pin"] == pin]
            if not tops:
                raise LibertyError(f"{data['corner']}: {cell} pin {pin} has no table")
            result[cell, pin] = min(tops)
    return result


def input_limits(data, transitions):
    """The slowest edge of each direction that every input of the library takes, s."""
    limits = {}
    for cell, entry in data["cells"].items():
        for arc in entry["arcs"]:
            edge = arc["pin_edge"]
            limit = min(max(arc["transitions"]), transitions[cell, arc["pin"]])
            limits[edge] = min(limits.get(edge, limit), limit)
    return limits


def first_crossing(values, loads, limit):
    """The largest load up to which a piecewise linear slew stays at or under limit."""
    if values[0] > limit:
        return None
    for k in range(len(loads) - 1):
        if values[k + 1] > limit:
            return loads[k] + (limit - values[k]) / (values[k + 1] - values[k]) * (loads[k + 1] - loads[k])
    return loads[-1]


def max_capacitances(data, transitions):
    loads = data["loads"]
    limits = input_limits(data, transitions)
    result = {}
    for cell, entry in data["cells"].items():
        cell_logic = logic.logic(cell)

        # A constant output has no slew to bound its load.  It still takes the top
        # of the load index, as the other outputs do, because repair_design reads
        # max_capacitance on every driver.  Without it one tie of the least width
        # could drive a net of any size, and its settling after power-up grows
        # with the load.
        for pin, _ in cell_logic.constants:
            result[cell, pin] = loads[-1]
        if not cell_logic.output:
            continue
        out = cell_logic.output
        allowed = loads[-1]
        for arc in entry["arcs"]:
            edge = arc["output_edge"]
            if edge not in limits:
                continue
            index = arc["transitions"]
            top = transitions[cell, arc["pin"]]
            inputs = [t for t in index if t <= top] + ([top] if index[0] <= top < index[-1] else [])
            table_ = (index, loads, arc["slew"])
            for transition in inputs:
                values = [lookup(table_, transition, load) for load in loads]
                load = first_crossing(values, loads, limits[edge])
                if load is None:
                    raise LibertyError(f"{data['corner']}: {cell} pin {out}: its {edge} slew at the lightest "
                                       f"load, {values[0]:.4g} s, lies above {limits[edge]:.4g} s, the slowest "
                                       f"{edge} edge every input takes")
                allowed = min(allowed, load)
        if allowed < loads[-1]:
            allowed = math.floor(allowed / CAP_STEP + 1e-9) * CAP_STEP
        if allowed < loads[0]:
            raise LibertyError(f"{data['corner']}: {cell} pin {out}: max_capacitance {allowed:.4g} F lies "
                               "under the lightest load of its tables")
        result[cell, out] = allowed
    return result


def cell_size(cell, lef_dir):
    """Width and height in um from the cell's own LEF."""
    path = os.path.join(lef_dir, f"{cell}.lef")
    try:
        text = open(path).read()
    except OSError as e:
        raise LibertyError(f"{cell}: cannot read {path}: {e.strerror}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{cell}: {path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def cell_area(cell, lef_dir):
    width, height = cell_size(cell, lef_dir)
    return round(width * height, 6)


def pg_pins(indent):
    pad = " " * indent
    lines = []
    for name, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", ""),
                             ("VPB", "nwell", ""), ("VPWR", "primary_power", "VPB")):
        lines.append(f'{pad}pg_pin ("{name}") {{')
        lines.append(f'{pad}  pg_type : "{kind}";')
        if bias:
            lines.append(f'{pad}  related_bias_pin : "{bias}";')
        else:
            lines.append(f'{pad}  physical_connection : "device_layer";')
        lines.append(f'{pad}  voltage_name : "{name}";')
        lines.append(f"{pad}}}")
    return lines


def when_text(vector, state, cell_logic):
    terms = [logic.literal(pin, vector[pin]) for pin in cell_logic.inputs]
    if cell_logic.sequential:
        terms.append(logic.literal(cell_logic.output, state))
    return "&".join(terms)


def cell_text(cell, data, area, transitions, capacitances):
    cell_logic = logic.logic(cell)
    lines = [f'  cell ("{cell}") {{', f"    area : {value(area)};"]
    leakages = data["leakage"]
    average = sum(item["power"] for item in leakages) / len(leakages)
    lines.append(f"    cell_leakage_power : {value(average / POWER_UNIT)};")
    for item in leakages:
        when = when_text(item["vector"], item["state"], cell_logic)
        lines += ["    leakage_power () {"] + ([f'      when : "{when}";'] if when else [])
        lines += [f"      value : {value(item['power'] / POWER_UNIT)};", "    }"]
    lines += pg_pins(4)
    if cell_logic.sequential:
        names = " ".join(cell_logic.inputs)
        lines.append(f'    statetable ("{names}", "{cell_logic.state}") {{')
        rows = logic.statetable_text(cell_logic)
        lines.append('      table : "' + ", \\\n               ".join(rows) + '";')
        lines.append("    }")
    if cell_logic.sequential:
        lines += [f'    pin ("{cell_logic.state}") {{', '      direction : "internal";', "    }"]
    for pin in cell_logic.inputs:
        caps = data["capacitance"].get(pin)
        if not caps or set(caps) != {"rise", "fall"}:
            raise LibertyError(f"{cell}: pin {pin} lacks a rise or fall capacitance")
        lines += [f'    pin ("{pin}") {{',
                  '      direction : "input";',
                  f"      capacitance : {value((caps['rise'] + caps['fall']) / 2 / CAP_UNIT)};",
                  f"      rise_capacitance : {value(caps['rise'] / CAP_UNIT)};",
                  f"      fall_capacitance : {value(caps['fall'] / CAP_UNIT)};",
                  f"      max_transition : {value(transitions[cell, pin] / TIME_UNIT)};",
                  '      related_ground_pin : "VGND";',
                  '      related_power_pin : "VPWR";']
        if pin == cell_logic.clear:
            lines += clear_lines(cell, data, pin)
        lines.append("    }")
    for pin, level in cell_logic.constants:
        lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{level}";',
                  f"      max_capacitance : {value(capacitances[cell, pin] / CAP_UNIT)};",
                  '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";', "    }"]
    if not cell_logic.output:
        return lines + ["  }"]
    out = cell_logic.output
    lines += [f'    pin ("{out}") {{', '      direction : "output";']
    if cell_logic.sequential:
        lines += [f'      state_function : "{cell_logic.state}";',
                  f'      internal_node : "{cell_logic.state}";']
    else:
        lines.append(f'      function : "{cell_logic.function}";')
    lines += [f"      max_capacitance : {value(capacitances[cell, out] / CAP_UNIT)};",
              '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";']
    loads = data["loads"]
    for group in logic.timing_groups(cell_logic):
        arcs = [arc for arc in data["arcs"] if arc["pin"] == group.pin and arc["when"] == group.when]
        if len(arcs) != len({arc.output_edge for arc in group.arcs}):
            raise LibertyError(f"{cell}: pin {group.pin} when '{group.when}' has {len(arcs)} measured arcs")
        lines += ["      timing () {", f'        related_pin : "{group.pin}";',
                  f'        timing_sense : "{group.sense}";', '        timing_type : "combinational";']
        if group.when:
            lines += [f'        when : "{group.when}";', f'        sdf_cond : "{group.when}";']
        for arc in sorted(arcs, key=lambda item: item["output_edge"]):
            edge = arc["output_edge"]
            lines += table(f"cell_{edge}", "delay_template", arc["transitions"], loads, arc["delay"], TIME_UNIT, 8)
            lines += table(f"{edge}_transition", "delay_template", arc["transitions"], loads, arc["slew"],
                           TIME_UNIT, 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{group.pin}";']
        if group.when:
            lines.append(f'        when : "{group.when}";')
        for arc in sorted(arcs, key=lambda item: item["output_edge"]):
            edge = arc["output_edge"]
            lines += table(f"{edge}_power", "energy_template", arc["transitions"], loads, arc["energy"],
                           ENERGY_UNIT, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def clear_lines(cell, data, clear):
    """Recovery and removal of the clear pin's release against each input's fall, and its high pulse width."""
    if "constraints" not in data or "pulse_width" not in data:
        raise LibertyError(f"{cell}: the clear pin has no recovery, removal or pulse width measured")
    lines = []
    for item in data["constraints"]:
        lines += ["      timing () {", f'        related_pin : "{item["related"]}";',
                  f'        timing_type : "{item["kind"]}_falling";']
        if item["when"]:
            lines += [f'        when : "{item["when"]}";', f'        sdf_cond : "{item["when"]}";']
        pad = " " * 8
        lines += [f'{pad}fall_constraint ("constraint_template") {{',
                  f"{pad}  index_1 ({row([number / TIME_UNIT for number in item['related_index']])});",
                  f"{pad}  index_2 ({row([number / TIME_UNIT for number in item['clear_index']])});",
                  f"{pad}  values ( \\"]
        body = [f"{pad}    {row([number / TIME_UNIT for number in line])}" for line in item["values"]]
        lines.append(", \\\n".join(body) + " \\")
        lines += [f"{pad}  );", f"{pad}}}", "      }"]
    pulse = data["pulse_width"]
    lines += ["      timing () {", f'        related_pin : "{clear}";', '        timing_type : "min_pulse_width";',
              '        rise_constraint ("pulse_template") {',
              f"          index_1 ({row([number / TIME_UNIT for number in pulse['index']])});",
              f"          values ({row([number / TIME_UNIT for number in pulse['values']])});",
              "        }", "      }"]
    return lines


def other_cell_text(cell, area):
    lines = [f'  cell ("{cell}") {{', f"    area : {value(area)};", "    cell_leakage_power : 0;"]
    lines += pg_pins(4)
    lines.append("  }")
    return lines


def library_text(data, lef_dir):
    name = f"{LIBRARY}__{data['corner']}"
    vdd, temp = data["vdd"], data["temp"]
    points = len(data["loads"])
    transitions = len(next(iter(data["transitions"].values())))
    lines = [
        f"/* Generated by `egmull char` from the extracted cells at {data['corner']}; do not edit. */",
        f'library ("{name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, "pf");',
        f"  nom_process : 1;",
        f"  nom_temperature : {value(temp)};",
        f"  nom_voltage : {value(vdd)};",
        f'  default_operating_conditions : "{data["corner"]}";',
        f'  operating_conditions ("{data["corner"]}") {{',
        f"    process : 1;",
        f"    temperature : {value(temp)};",
        f"    voltage : {value(vdd)};",
        "  }",
        '  voltage_map ("VPWR", ' + value(vdd) + ");",
        '  voltage_map ("VPB", ' + value(vdd) + ");",
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VNB", 0);',
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_fanout_load : 1;",
        '  lu_table_template ("delay_template") {',
        '    variable_1 : "input_net_transition";',
        '    variable_2 : "total_output_net_capacitance";',
        f'    index_1 ("{", ".join(str(n + 1) for n in range(transitions))}");',
        f'    index_2 ("{", ".join(str(n + 1) for n in range(points))}");',
        "  }",
        '  power_lut_template ("energy_template") {',
        '    variable_1 : "input_transition_time";',
        '    variable_2 : "total_output_net_capacitance";',
        f'    index_1 ("{", ".join(str(n + 1) for n in range(transitions))}");',
        f'    index_2 ("{", ".join(str(n + 1) for n in range(points))}");',
        "  }",
    ]
    sizes = {len(index) for entry in data["cells"].values() for item in entry.get("constraints", [])
             for index in (item["related_index"], item["clear_index"])}
    widths = {len(entry["pulse_width"]["index"]) for entry in data["cells"].values() if "pulse_width" in entry}
    for what, found in (("constraint", sizes), ("pulse width", widths)):
        if len(found) > 1:
            raise LibertyError(f"{data['corner']}: the {what} tables have {sorted(found)} points")
    for size in sizes:
        points = ", ".join(str(n + 1) for n in range(size))
        lines += ['  lu_table_template ("constraint_template") {',
                  '    variable_1 : "related_pin_transition";',
                  '    variable_2 : "constrained_pin_transition";',
                  f'    index_1 ("{points}");',
                  f'    index_2 ("{points}");',
                  "  }"]
    for size in widths:
        lines += ['  lu_table_template ("pulse_template") {',
                  '    variable_1 : "related_pin_transition";',
                  f'    index_1 ("{", ".join(str(n + 1) for n in range(size))}");',
                  "  }"]
    transitions = max_transitions(data)
    capacitances = max_capacitances(data, transitions)
    cells = sorted(data["cells"]) + sorted(OTHER_CELLS)
    for cell in cells:
        area = cell_area(cell, lef_dir)
        if cell in data["cells"]:
            entry = dict(data["cells"][cell], loads=data["loads"])
            lines += cell_text(cell, entry, area, transitions, capacitances)
        else:
            lines += other_cell_text(cell, area)
    lines += ["}", ""]
    return "\n".join(lines)


def write_from_json(path, out_dir, lef_dir="build/lef"):
    with open(path) as f:
        data = json.load(f)
    text = library_text(data, lef_dir)
    check_flow(parse(text))
    os.makedirs(out_dir, exist_ok=True)
    out = os.path.join(out_dir, f"{LIBRARY}__{data['corner']}.lib")
    with open(out, "w") as f:
        f.write(text)
    return out


# READING
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([(){};:,])|(\\\n)|([^\s(){};:,"]+))', re.DOTALL)


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"cannot read the Liberty text at '{text[position:position + 40]}'")
            return
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        token = match.group(2) or match.group(3) or match.group(5)
        if token:
            yield token


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} groups {kind} {name or ''}")
        return found[0]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    stream = list(tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the Liberty text stops inside a statement")
        position += 1
        return stream[position - 1]

    def peek():
        return stream[position] if position < len(stream) else None

    def group_body(group):
        while True:
            name = take()
            if name == "}":
                return group
            token = take()
            if token == ":":
                group.attributes[name] = unquote(take())
                if peek() == ";":
                    take()
            elif token == "(":
                arguments = []
                while (word := take()) != ")":
                    if word != ",":
                        arguments.append(unquote(word))
                if peek() == "{":
                    take()
                    group.groups.append(group_body(Group(name, arguments)))
                else:
                    group.complex.setdefault(name, []).append(arguments)
                    if peek() == ";":
                        take()
            else:
                raise LibertyError(f"unexpected '{token}' after '{name}'")

    if take() != "library" or take() != "(":
        raise LibertyError("the text is no Liberty library")
    names = []
    while (word := take()) != ")":
        names.append(unquote(word))
    if take() != "{":
        raise LibertyError("the library's name is not followed by its body")
    library = group_body(Group("library", names))
    if position != len(stream):
        raise LibertyError(f"text follows the library's closing brace: '{stream[position]}'")
    return library


def numbers(text):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"a table row reads '{text}'")


def read_table(group):
    for name in ("index_1", "index_2", "values"):
        if name not in group.complex:
            raise LibertyError(f"table {group.kind} has no {name}")
    index_1 = numbers(group.complex["index_1"][0][0])
    index_2 = numbers(group.complex["index_2"][0][0])
    rows = [numbers(text) for text in group.complex["values"][0]]
    if len(rows) != len(index_1) or any(len(line) != len(index_2) for line in rows):
        raise LibertyError(f"table {group.kind}: {len(rows)} rows for {len(index_1)} by {len(index_2)} indices")
    return index_1, index_2, rows


def segment(index, x):
    """The index's segment that x reads from and x's place along it: past either end, the end segment."""
    if len(index) == 1:
        return 0, 0.0
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def read_1d(index, values, x):
    """Linear in x between the points and extrapolated past them, as a timing tool reads a table.

    An empty index is a scalar.
    """
    if not index:
        return values[0]
    k, u = segment(index, x)
    return values[k] if len(index) == 1 else (1 - u) * values[k] + u * values[k + 1]


def read_2d(table_, x, y):
    """Bilinear in x and y between the points and extrapolated past them."""
    index_1, index_2, rows = table_
    return read_1d(index_1, [read_1d(index_2, line, y) for line in rows], x)


def lookup(table_, transition, load):
    """Bilinear value of a table at a point inside its indices."""
    index_1, index_2, rows = table_
    for name, x, index in (("transition", transition, index_1), ("load", load, index_2)):
        if not index[0] <= x <= index[-1]:
            raise LibertyError(f"{name} {x:g} lies outside the table's range {index[0]:g} to {index[-1]:g}")
    return read_2d(table_, transition, load)


# FLOW CHECK
DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}
POWER_TABLES = {"rise_power": "rise", "fall_power": "fall"}
SLEW_TABLES = ("rise_transition", "fall_transition")
PAIRED_TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
CONSTANT_FUNCTIONS = ("0", "1")
LOAD_VARIABLE = "total_output_net_capacitance"
INPUT_EDGES = {"positive_unate": {"rise": ("rise",), "fall": ("fall",)},
               "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
               "non_unate": {"rise": ("rise", "fall"), "fall": ("rise", "fall")}}


class Problems(list):
    def add(self, where, text):
        self.append(f"{where}: {text}")


def units(library):
    time_unit = library.attributes.get("time_unit", "")
    load_unit = library.complex.get("capacitive_load_unit", [[]])[0]
    return (time_unit[1:] if time_unit.startswith("1") else time_unit,
            load_unit[1] if len(load_unit) == 2 and load_unit[0] == "1" else "")


def positive_attribute(group, name, where, problems):
    if name not in group.attributes:
        problems.add(where, f"has no {name}")
        return None
    text = group.attributes[name]
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        problems.add(where, f"{name} reads '{text}'")
        return None
    return number


def templates(library):
    result = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.find(kind):
            if group.names:
                result[group.names[0]] = (group.attributes.get("variable_1"), group.attributes.get("variable_2"))
    return result


def flow_tables(output, where, known, problems):
    """(related pin, table kind, output edge, input edges, table) of each delay, slew and power table."""
    found = []
    senses = {}
    for timing in output.find("timing"):
        pin = timing.attributes.get("related_pin")
        sense = timing.attributes.get("timing_sense", "non_unate")
        kind = timing.attributes.get("timing_type", "combinational")
        if pin is None or sense not in INPUT_EDGES or kind != "combinational":
            problems.add(where, f"a timing group (related_pin {pin}, timing_sense {sense}, timing_type {kind}) "
                                "cannot be judged")
            continue
        senses.setdefault((pin, timing.attributes.get("when", "")), set()).add(sense)
        kinds = {group.kind for group in timing.groups if group.kind in DELAY_TABLES}
        if not kinds:
            problems.add(where, f"a timing group of {pin} holds no delay or slew table")
        for delay, slew in PAIRED_TABLES:
            if (delay in kinds) != (slew in kinds):
                problems.add(where, f"a timing group of {pin} has {delay if delay in kinds else slew} "
                                    f"without {slew if delay in kinds else delay}")
        for group in timing.groups:
            if group.kind in DELAY_TABLES:
                found.append((pin, group, DELAY_TABLES[group.kind], INPUT_EDGES[sense][DELAY_TABLES[group.kind]]))
    for power in output.find("internal_power"):
        pin = power.attributes.get("related_pin")
        sense = senses.get((pin, power.attributes.get("when", "")), set())
        sense = next(iter(sense)) if len(sense) == 1 else "non_unate"
        for group in power.groups:
            if group.kind in POWER_TABLES:
                found.append((pin, group, POWER_TABLES[group.kind], INPUT_EDGES[sense][POWER_TABLES[group.kind]]))
    result = []
    for pin, group, edge, input_edges in found:
        name = f"{group.kind} of {pin}"
        template = group.names[0] if group.names else None
        if template not in known:
            problems.add(where, f"{name} uses the template '{template}', which the library does not define")
            continue
        if known[template][0] not in TRANSITION_VARIABLES or known[template][1] != LOAD_VARIABLE:
            problems.add(where, f"{name} is indexed by {known[template][0]} and {known[template][1]}, "
                                "not by input transition and load")
            continue
        try:
            table_ = read_table(group)
        except LibertyError as e:
            problems.add(where, f"{name}: {e}")
            continue
        if table_[0] != sorted(table_[0]) or table_[1] != sorted(table_[1]):
            problems.add(where, f"{name} has an index out of order")
            continue
        result.append((pin, group.kind, edge, input_edges, table_))
    return result


def statetable_nodes(cell):
    return {node for table in cell.find("statetable") if len(table.names) == 2 for node in table.names[1].split()}


def flow_problems(library):
    """Each reason the library is unfit for a flow, naming corner, cell and pin."""
    corner = library.attributes.get("default_operating_conditions") or (library.names or ["?"])[0]
    (time_unit, load_unit), problems = units(library), Problems()
    known = templates(library)
    inputs, outputs = {}, []

    # PINS AND THEIR TABLES
    for cell in library.find("cell"):
        name = cell.names[0] if cell.names else "?"
        for pin in cell.find("pin"):
            label = pin.names[0] if pin.names else "?"
            where = f"{corner}: {name} pin {label}"
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs[name, label] = {"limit": positive_attribute(pin, "max_transition", where, problems),
                                       "tables": [], "where": where}
            elif direction == "output":
                outputs.append((name, label, pin, where,
                                positive_attribute(pin, "max_capacitance", where, problems)))
            elif direction == "internal" and label in statetable_nodes(cell):
                continue
            else:
                problems.add(where, f"direction reads '{direction}'")
    if not outputs:
        problems.add(corner, "no cell has an output pin, so nothing can be judged")
    tables_of = {}
    for name, label, pin, where, _ in outputs:
        tables_of[name, label] = flow_tables(pin, where, known, problems)
        function = " ".join(pin.attributes.get("function", "").split())
        if function in CONSTANT_FUNCTIONS and pin.find("timing"):
            problems.add(where, f"is the constant {function} and has a timing group")
        elif function not in CONSTANT_FUNCTIONS and not pin.find("timing"):
            problems.add(where, "has no timing group")
        for related, kind, _, input_edges, table_ in tables_of[name, label]:
            if (name, related) not in inputs:
                problems.add(where, f"{kind} is related to {related}, which is no input of {name}")
                continue
            inputs[name, related]["tables"].append((kind, input_edges, table_))

    # INPUTS
    bounds = {"rise": [], "fall": []}               # (slowest edge, where) each input takes
    for (name, label), item in inputs.items():
        if not item["tables"]:
            problems.add(item["where"], "indexes no table")
            continue
        limit = item["limit"]
        top = min(table_[0][-1] for _, _, table_ in item["tables"])
        if limit is not None and limit > top:
            problems.add(item["where"], f"max_transition {limit:g} {time_unit} lies above the top of one of its "
                                        f"tables, {top:g} {time_unit}")
        for edge in bounds:
            indices = [table_[0] for _, input_edges, table_ in item["tables"] if edge in input_edges]
            if indices:
                high = min([index[-1] for index in indices] + ([limit] if limit is not None else []))
                bounds[edge].append((high, f"{name} pin {label}"))

    # OUTPUTS AT MAX_CAPACITANCE
    for name, label, pin, where, capacitance in outputs:
        if capacitance is None:
            continue
        for related, kind, edge, _, table_ in tables_of[name, label]:
            if kind not in SLEW_TABLES or (name, related) not in inputs:
                continue
            index, loads, _ = table_
            if not loads[0] <= capacitance <= loads[-1]:
                problems.add(where, f"max_capacitance {capacitance:g} {load_unit} lies outside the load index of "
                                    f"its {kind} of {related}, {loads[0]:g} to {loads[-1]:g} {load_unit}")
                continue
            limit = inputs[name, related]["limit"]
            if limit is None:
                continue
            if limit < index[0]:
                problems.add(where, f"the max_transition of {related} lies under its {kind} index")
                continue
            points = [t for t in index if t <= limit] + ([limit] if limit < index[-1] else [])
            high, high_at = max((lookup(table_, t, capacitance), t) for t in points)
            if not bounds[edge]:
                problems.add(where, f"its {kind} of {related} cannot be judged, because no input of the library "
                                    f"takes a {edge} edge")
                continue
            top, top_pin = min(bounds[edge])
            if high > top:
                problems.add(where, f"its {edge} slew at max_capacitance {capacitance:g} {load_unit} reaches {high:g} "
                                    f"{time_unit} ({related} at {high_at:g} {time_unit}), above the {top:g} "
                                    f"{time_unit} that {top_pin} takes")
    return list(problems)


def lowered_capacitances(library):
    """Outputs whose max_capacitance lies under the top of their load index, of a library fit for a flow."""
    corner = library.attributes.get("default_operating_conditions") or library.names[0]
    load_unit = units(library)[1]
    notes = []
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.attributes.get("direction") != "output":
                continue
            tops = [read_table(group)[1][-1] for timing in pin.find("timing") for group in timing.groups
                    if group.kind in SLEW_TABLES]
            capacitance = float(pin.attributes["max_capacitance"])
            if tops and capacitance < min(tops):
                notes.append(f"{corner}: {cell.names[0]} pin {pin.names[0]}: max_capacitance {capacitance:g} "
                             f"{load_unit}, under the top of its load index, {min(tops):g} {load_unit}")
    return notes


def check_flow(library):
    problems = flow_problems(library)
    if problems:
        raise LibertyError("the library is unfit for a flow:\n" + "\n".join(problems))
