import json
import os
import re

from . import logic

LIBRARY = "egmull"
OTHER_CELLS = ("egmull__tap_1", "egmull__fill_1")   # no logic: area and supplies only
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


def cell_area(cell, lef_dir):
    path = os.path.join(lef_dir, f"{cell}.lef")
    try:
        text = open(path).read()
    except OSError as e:
        raise LibertyError(f"{cell}: cannot read {path}: {e.strerror}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{cell}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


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


def cell_text(cell, data, area):
    cell_logic = logic.logic(cell)
    lines = [f'  cell ("{cell}") {{', f"    area : {value(area)};"]
    leakages = data["leakage"]
    average = sum(item["power"] for item in leakages) / len(leakages)
    lines.append(f"    cell_leakage_power : {value(average / POWER_UNIT)};")
    for item in leakages:
        lines += ["    leakage_power () {",
                  f'      when : "{when_text(item["vector"], item["state"], cell_logic)}";',
                  f"      value : {value(item['power'] / POWER_UNIT)};",
                  "    }"]
    lines += pg_pins(4)
    if cell_logic.sequential:
        names = " ".join(cell_logic.inputs)
        lines.append(f'    statetable ("{names}", "{cell_logic.state}") {{')
        rows = logic.statetable_text(cell_logic)
        lines.append('      table : "' + ", \\\n               ".join(rows) + '";')
        lines.append("    }")
    for pin in cell_logic.inputs:
        caps = data["capacitance"].get(pin)
        if not caps or set(caps) != {"rise", "fall"}:
            raise LibertyError(f"{cell}: pin {pin} lacks a rise or fall capacitance")
        lines += [f'    pin ("{pin}") {{',
                  '      direction : "input";',
                  f"      capacitance : {value((caps['rise'] + caps['fall']) / 2 / CAP_UNIT)};",
                  f"      rise_capacitance : {value(caps['rise'] / CAP_UNIT)};",
                  f"      fall_capacitance : {value(caps['fall'] / CAP_UNIT)};",
                  '      related_ground_pin : "VGND";',
                  '      related_power_pin : "VPWR";',
                  "    }"]
    out = cell_logic.output
    lines += [f'    pin ("{out}") {{', '      direction : "output";']
    if cell_logic.sequential:
        lines += [f'      state_function : "{cell_logic.state}";',
                  f'      internal_node : "{cell_logic.state}";']
    else:
        lines.append(f'      function : "{cell_logic.function}";')
    lines += ['      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";']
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
    cells = sorted(data["cells"]) + sorted(OTHER_CELLS)
    for cell in cells:
        area = cell_area(cell, lef_dir)
        if cell in data["cells"]:
            entry = dict(data["cells"][cell], loads=data["loads"])
            lines += cell_text(cell, entry, area)
        else:
            lines += other_cell_text(cell, area)
    lines += ["}", ""]
    return "\n".join(lines)


def write_from_json(path, out_dir, lef_dir="build/lef"):
    with open(path) as f:
        data = json.load(f)
    text = library_text(data, lef_dir)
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


def lookup(table_, transition, load):
    """Bilinear value of a table at a point inside its indices."""
    index_1, index_2, rows = table_
    for name, x, index in (("transition", transition, index_1), ("load", load, index_2)):
        if not index[0] <= x <= index[-1]:
            raise LibertyError(f"{name} {x:g} lies outside the table's range {index[0]:g} to {index[-1]:g}")

    def bracket(index, x):
        for k in range(len(index) - 1):
            if index[k] <= x <= index[k + 1]:
                return k, (x - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0

    i, u = bracket(index_1, transition)
    j, v = bracket(index_2, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
