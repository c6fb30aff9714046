import json
import os

import pytest

from conftest import CASES, ROOT
from egmull import liberty, verilog
from egmull.liberty import LibertyError

TRANSITIONS = [0.02, 0.05, 0.1, 0.2, 0.5]
LOADS = [0.001, 0.003, 0.008, 0.02, 0.05]


def bilinear(transition, load):
    return 0.3 + 2.0 * transition + 5.0 * load + 40.0 * transition * load


def test_lookup_is_exact_at_every_grid_point():
    rows = [[0.1 * i + 0.01 * j + 0.001 * i * j for j in range(5)] for i in range(5)]
    table = (TRANSITIONS, LOADS, rows)
    for i, transition in enumerate(TRANSITIONS):
        for j, load in enumerate(LOADS):
            assert liberty.lookup(table, transition, load) == rows[i][j]


@pytest.mark.parametrize("transition, load", [(0.03, 0.002), (0.1, 0.01), (0.35, 0.04), (0.02, 0.0055),
                                              (0.07, 0.05)])
def test_lookup_is_bilinear_inside(transition, load):
    rows = [[bilinear(t, c) for c in LOADS] for t in TRANSITIONS]
    table = (TRANSITIONS, LOADS, rows)
    assert liberty.lookup(table, transition, load) == pytest.approx(bilinear(transition, load), rel=1e-12)


def test_lookup_mixes_the_four_corners_of_a_cell():
    table = ([1.0, 2.0], [10.0, 20.0], [[0.0, 1.0], [2.0, 7.0]])
    assert liberty.lookup(table, 1.5, 15.0) == pytest.approx((0.0 + 1.0 + 2.0 + 7.0) / 4)
    assert liberty.lookup(table, 1.25, 10.0) == pytest.approx(0.5)


@pytest.mark.parametrize("transition, load, message", [
    (0.0198, 0.008, r"^transition 0\.0198 lies outside the table's range 0\.02 to 0\.5$"),
    (0.505, 0.008, r"^transition 0\.505 lies outside the table's range 0\.02 to 0\.5$"),
    (0.1, 0.00099, r"^load 0\.00099 lies outside the table's range 0\.001 to 0\.05$"),
    (0.1, 0.0505, r"^load 0\.0505 lies outside the table's range 0\.001 to 0\.05$")],
    ids=["transition_below", "transition_above", "load_below", "load_above"])
def test_lookup_outside_the_indices_fails(transition, load, message):
    rows = [[1.0] * len(LOADS) for _ in TRANSITIONS]
    with pytest.raises(LibertyError, match=message):
        liberty.lookup((TRANSITIONS, LOADS, rows), transition, load)


@pytest.mark.parametrize("text, words", [
    ("library (x) { a : 1; b (", "stops inside a statement"),
    ("library (x) { a : ", "stops inside a statement"),
    ("library (x) { a : 1; } trailing }", "follows the library's closing brace"),
    ("library (x) a : 1; }", "not followed by its body"),
    ('library (x) { t ("tmpl") { index_1 ("1, 2"); values ("1, 2"); } }', None),
])
def test_broken_liberty_text_fails(text, words):
    if words is None:
        table = liberty.parse(text).one("t")
        with pytest.raises(liberty.LibertyError, match="has no index_2"):
            liberty.read_table(table)
        return
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.parse(text)


# FLOW CHECK
FLOW = os.path.join(CASES, "liberty_flow.lib")
CORNER = "tt_025C_0v50"


def flow_text():
    return open(FLOW).read()


def change(text, cell, old, new):
    """The text with the first `old` after the opening line of `cell` replaced."""
    start = text.index(f'cell ("{cell}")')
    at = text.index(old, start)
    return text[:at] + new + text[at + len(old):]


def swap_cells(text):
    inv = text.index('  cell ("case_inv")')
    buf = text.index('  cell ("case_buf")')
    end = text.rindex("}")
    return text[:inv] + text[buf:end] + text[inv:buf] + text[end:]


def problems(text):
    return liberty.flow_problems(liberty.parse(text))


def test_flow_case_is_fit():
    assert problems(flow_text()) == []
    liberty.check_flow(liberty.parse(flow_text()))


def test_input_without_max_transition_fails_naming_corner_cell_and_pin():
    text = change(flow_text(), "case_buf", "      max_transition : 100;\n", "")
    assert problems(text) == [f"{CORNER}: case_buf pin A: has no max_transition"]
    with pytest.raises(LibertyError, match=f"{CORNER}: case_buf pin A: has no max_transition"):
        liberty.check_flow(liberty.parse(text))


def test_output_without_max_capacitance_fails_naming_corner_cell_and_pin():
    text = change(flow_text(), "case_inv", "      max_capacitance : 0.05;\n", "")
    assert problems(text) == [f"{CORNER}: case_inv pin Y: has no max_capacitance"]


def without_group(text, cell, kind):
    """The text with the first group `kind` after the opening line of `cell` taken out."""
    start = text.index(f"{kind} (", text.index(f'cell ("{cell}")'))
    end = text.index("\n        }\n", start) + len("\n        }\n")
    return text[:start].rstrip(" ") + text[end:]


def without_slews(text):
    for cell in ("case_inv", "case_buf"):
        for kind in ("rise_transition", "fall_transition"):
            text = without_group(text, cell, kind)
    return text


@pytest.mark.parametrize("cell, kind, other", [("case_inv", "rise_transition", "cell_rise"),
                                               ("case_buf", "fall_transition", "cell_fall"),
                                               ("case_inv", "cell_fall", "fall_transition")])
def test_a_delay_table_without_its_slew_or_the_reverse_fails(cell, kind, other):
    found = problems(without_group(flow_text(), cell, kind))
    assert f"{CORNER}: {cell} pin Y: a timing group of A has {other} without {kind}" in found, found


def test_a_library_without_any_slew_table_fails():
    found = problems(without_slews(flow_text()))
    assert f"{CORNER}: case_inv pin Y: a timing group of A has cell_rise without rise_transition" in found
    assert f"{CORNER}: case_buf pin Y: a timing group of A has cell_fall without fall_transition" in found


def test_an_output_without_a_timing_group_fails():
    text = flow_text()
    start = text.index("      timing () {", text.index('cell ("case_buf")'))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    found = problems(text[:start] + text[end:])
    assert f"{CORNER}: case_buf pin Y: has no timing group" in found, found


def test_a_library_without_cells_fails():
    text = flow_text()
    start = text.index('  cell ("case_inv")')
    found = problems(text[:start] + "}\n")
    assert found == [f"{CORNER}: no cell has an output pin, so nothing can be judged"]


@pytest.mark.parametrize("cell, old, new, words", [
    ("case_inv", "max_transition : 100;", "max_transition : abc;", "case_inv pin A: max_transition reads 'abc'"),
    ("case_inv", "max_transition : 100;", "max_transition : 0;", "case_inv pin A: max_transition reads '0'"),
    ("case_buf", "max_transition : 100;", "max_transition : -5;", "case_buf pin A: max_transition reads '-5'"),
    ("case_buf", "max_transition : 100;", "max_transition : inf;", "case_buf pin A: max_transition reads 'inf'"),
    ("case_inv", "max_capacitance : 0.05;", "max_capacitance : 0.05pf;",
     "case_inv pin Y: max_capacitance reads '0.05pf'"),
    ("case_buf", 'direction : "input";', 'direction : "sideways";', "case_buf pin A: direction reads 'sideways'"),
    ("case_inv", 'cell_fall ("delay_template")', 'cell_fall ("no_template")',
     "case_inv pin Y: cell_fall of A uses the template 'no_template'"),
    ("case_inv", 'values ("3, 40", "15, 70");', 'values ("3, 40");',
     "case_inv pin Y: fall_transition of A: table fall_transition: 1 rows for 2 by 2 indices"),
    ("case_buf", 'values ("6, 50", "7, 52");', 'values ("6, 50", "7, x52");',
     "case_buf pin Y: rise_transition of A: a table row reads '7, x52'"),
    ("case_buf", 'timing_sense : "positive_unate";', 'timing_type : "setup_rising";',
     "case_buf pin Y: a timing group (related_pin A, timing_sense non_unate, timing_type setup_rising) "
     "cannot be judged"),
    ("case_inv", 'related_pin : "A";', 'related_pin : "B";', "case_inv pin Y: cell_rise is related to B, "
     "which is no input of case_inv"),
])
def test_missing_or_garbled_attribute_fails(cell, old, new, words):
    found = problems(change(flow_text(), cell, old, new))
    assert any(problem.startswith(f"{CORNER}: ") and words in problem for problem in found), found


def test_template_indexed_by_load_first_fails():
    text = flow_text().replace('    variable_1 : "input_net_transition";\n    variable_2 : "total_output_net_capacitance";',
                               '    variable_1 : "total_output_net_capacitance";\n    variable_2 : "input_net_transition";')
    found = problems(text)
    assert len([problem for problem in found if "not by input transition and load" in problem]) == 8
    assert f"{CORNER}: case_buf pin A: indexes no table" in found and len(found) == 9


def test_output_slew_above_the_index_fails_naming_corner_cell_and_pin():
    text = change(flow_text(), "case_inv", 'values ("4, 60", "20, 80");', 'values ("4, 60", "20, 130");')
    assert problems(text) == [f"{CORNER}: case_inv pin Y: its rise slew at max_capacitance 0.05 pf reaches 130 ns "
                              "(A at 100 ns), above the 100 ns that case_buf pin A takes"]


@pytest.mark.parametrize("slew, fit", [("100", True), ("100.001", False)])
def test_output_slew_just_inside_and_just_past_the_index(slew, fit):
    text = change(flow_text(), "case_buf", 'values ("5, 45", "6, 47");', f'values ("5, 45", "6, {slew}");')
    assert (problems(text) == []) == fit


@pytest.mark.parametrize("capacitance, fit", [("0.03", True), ("0.04", False)])
def test_lower_max_capacitance_brings_the_slew_within(capacitance, fit):
    text = change(flow_text(), "case_inv", 'values ("4, 60", "20, 80");', 'values ("4, 60", "20, 130");')
    text = change(text, "case_inv", "max_capacitance : 0.05;", f"max_capacitance : {capacitance};")
    assert (problems(text) == []) == fit


@pytest.mark.parametrize("value, fit", [("118", True), ("119", False)])
def test_slew_is_judged_up_to_max_transition_only(value, fit):
    text = flow_text()
    start = text.index('cell ("case_inv")')
    end = text.index('cell ("case_buf")')
    text = text[:start] + text[start:end].replace('index_1 ("10, 100");', 'index_1 ("10, 200");') + text[end:]
    text = change(text, "case_inv", 'values ("4, 60", "20, 80");', 'values ("4, 60", "20, 130");')
    text = change(text, "case_inv", "max_transition : 100;", f"max_transition : {value};")
    found = problems(text)
    assert (found == []) == fit
    assert fit or found == [f"{CORNER}: case_inv pin Y: its rise slew at max_capacitance 0.05 pf reaches 100.158 ns "
                            "(A at 119 ns), above the 100 ns that case_buf pin A takes"]


@pytest.mark.parametrize("value, fit", [("100", True), ("100.001", False)])
def test_max_transition_just_inside_and_just_past_the_table_top(value, fit):
    text = change(flow_text(), "case_inv", "max_transition : 100;", f"max_transition : {value};")
    found = problems(text)
    assert (found == []) == fit
    if not fit:
        assert found == [f"{CORNER}: case_inv pin A: max_transition 100.001 ns lies above the top of one of its "
                         "tables, 100 ns"]


@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition", "rise_power"])
def test_max_transition_is_held_to_the_lowest_table_top(kind):
    text = flow_text()
    start = text.index(f"{kind} (", text.index('cell ("case_inv")'))
    at = text.index('index_1 ("10, 100");', start)
    text = text[:at] + 'index_1 ("10, 90");' + text[at + len('index_1 ("10, 100");'):]
    assert any("case_inv pin A: max_transition 100 ns lies above the top of one of its tables, 90 ns" in problem
               for problem in problems(text))
    text = change(text, "case_inv", "max_transition : 100;", "max_transition : 90;")
    assert problems(text) == []


@pytest.mark.parametrize("capacitance, fit", [("0.05", True), ("0.05001", False)])
def test_max_capacitance_just_inside_and_just_past_the_load_index(capacitance, fit):
    text = change(flow_text(), "case_buf", "max_capacitance : 0.05;", f"max_capacitance : {capacitance};")
    found = problems(text)
    assert (found == []) == fit
    assert fit or all(problem.startswith(f"{CORNER}: case_buf pin Y: max_capacitance 0.05001 pf lies outside "
                                         "the load index") for problem in found)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_tightest_input_is_named_in_either_order(order):
    text = change(flow_text(), "case_buf", "max_transition : 100;", "max_transition : 95;")
    text = change(text, "case_inv", 'values ("4, 60", "20, 80");', 'values ("4, 60", "20, 98");')
    text = swap_cells(text) if order == "swapped" else text
    found = problems(text)
    assert len(found) == 1 and found[0].endswith("reaches 98 ns (A at 100 ns), above the 95 ns that case_buf pin A "
                                                 "takes"), found
    tighter = change(change(text, "case_inv", "max_transition : 100;", "max_transition : 96;"),
                     "case_buf", "max_transition : 95;", "max_transition : 100;")
    found = problems(tighter)
    assert any(problem.endswith("above the 96 ns that case_inv pin A takes") for problem in found), found


@pytest.mark.parametrize("rows, at", [('values ("4, 120", "20, 80");', "10"), ('values ("4, 80", "20, 120");', "100")])
def test_slowest_slew_over_the_index_is_judged_in_either_row(rows, at):
    found = problems(change(flow_text(), "case_inv", 'values ("4, 60", "20, 80");', rows))
    assert len(found) == 1 and f"reaches 120 ns (A at {at} ns)" in found[0], found


def test_each_output_edge_is_held_to_the_tables_of_that_input_edge():
    text = flow_text()
    for kind in ("cell_fall", "fall_transition"):
        text = change(text, "case_buf", f'{kind} ("delay_template") {{\n          index_1 ("10, 100");',
                      f'{kind} ("delay_template") {{\n          index_1 ("10, 60");')
    text = change(text, "case_buf", "      max_transition : 100;\n", "")
    assert problems(text) == [f"{CORNER}: case_buf pin A: has no max_transition",
                              f"{CORNER}: case_inv pin Y: its fall slew at max_capacitance 0.05 pf reaches 70 ns "
                              "(A at 100 ns), above the 60 ns that case_buf pin A takes"]


# CONSTANT OUTPUTS
TIE = """  cell ("case_tie") {
    area : 1;
    pin ("HI") {
      direction : "output";
      function : "1";
      max_capacitance : 0.05;
    }
    pin ("LO") {
      direction : "output";
      function : "0";
      max_capacitance : 0.05;
    }
  }
"""


def with_tie(text, tie=TIE):
    end = text.rindex("}")
    return text[:end] + tie + text[end:]


def test_constant_outputs_need_no_timing_group():
    assert problems(with_tie(flow_text())) == []


@pytest.mark.parametrize("pin, old, new", [("HI", 'function : "1";', 'function : "!A";'),
                                           ("LO", 'function : "0";', 'function : "";'),
                                           ("HI", '      function : "1";\n', "")],
                         ids=["hi_follows_an_input", "lo_empty", "hi_without_function"])
def test_output_that_is_no_constant_still_needs_a_timing_group(pin, old, new):
    found = problems(change(with_tie(flow_text()), "case_tie", old, new))
    assert found == [f"{CORNER}: case_tie pin {pin}: has no timing group"], found


def test_constant_output_with_a_timing_group_fails():
    found = problems(change(flow_text(), "case_buf", 'function : "A";', 'function : "1";'))
    assert found == [f"{CORNER}: case_buf pin Y: is the constant 1 and has a timing group"], found
    found = problems(change(flow_text(), "case_inv", 'function : "!A";', 'function : " 0 ";'))
    assert found == [f"{CORNER}: case_inv pin Y: is the constant 0 and has a timing group"], found


# LIMITS THE WRITER SETS
INV = "egmull__inv_1"
LIGHT, HEAVY = 1e-15, 50e-15


def inv_data(rise_slews, fall_slews=None, transitions=(1e-8, 1e-7)):
    fall_slews = fall_slews or [[1e-8, 5e-8], [2e-8, 6e-8]]
    flat = [[1e-9, 1e-9], [1e-9, 1e-9]]
    arcs = [{"pin": "A", "when": "", "pin_edge": "fall", "output_edge": "rise", "transitions": list(transitions),
             "delay": flat, "slew": rise_slews, "energy": flat},
            {"pin": "A", "when": "", "pin_edge": "rise", "output_edge": "fall", "transitions": list(transitions),
             "delay": flat, "slew": fall_slews, "energy": flat}]
    cell = {"arcs": arcs, "capacitance": {"A": {"rise": 2e-15, "fall": 2e-15}},
            "leakage": [{"vector": {"A": 0}, "state": 1, "power": 1e-12},
                        {"vector": {"A": 1}, "state": 0, "power": 2e-12}]}
    return {"corner": CORNER, "process": "tt", "vdd": 0.5, "temp": 25.0, "loads": [LIGHT, HEAVY],
            "transitions": {"rise": list(transitions), "fall": list(transitions)}, "cells": {INV: cell}}


def limits(data):
    transitions = liberty.max_transitions(data)
    return transitions, liberty.max_capacitances(data, transitions)


def test_writer_keeps_the_load_top_when_every_slew_fits():
    transitions, capacitances = limits(inv_data([[2e-8, 1e-7], [3e-8, 9e-8]]))
    assert transitions == {(INV, "A"): 1e-7}
    assert capacitances == {(INV, "Y"): HEAVY}


@pytest.mark.parametrize("rows", [[[2e-8, 1.2e-7], [3e-8, 9e-8]], [[3e-8, 9e-8], [2e-8, 1.2e-7]]])
def test_writer_lowers_max_capacitance_where_a_slew_passes_the_limit(rows):
    assert limits(inv_data(rows))[1][INV, "Y"] == pytest.approx(40.2e-15)


@pytest.mark.parametrize("rows", [[[2e-8, 1.2e-7], [2e-8, 1.5e-7]], [[2e-8, 1.5e-7], [2e-8, 1.2e-7]]])
def test_writer_takes_the_lower_of_two_crossings_in_either_order(rows):
    assert limits(inv_data(rows))[1][INV, "Y"] == pytest.approx(31.1e-15)


@pytest.mark.parametrize("crossing_ff", [40.21, 40.29])
def test_writer_rounds_a_lowered_max_capacitance_down(crossing_ff):
    slew = 2e-8 + 8e-8 * 49 / (crossing_ff - 1)
    assert limits(inv_data([[2e-8, slew], [3e-8, 9e-8]]))[1][INV, "Y"] == pytest.approx(40.2e-15, rel=1e-9)


def test_writer_fails_where_the_lightest_load_is_already_too_slow():
    with pytest.raises(LibertyError, match=f"{CORNER}: {INV} pin Y: its rise slew at the lightest load"):
        limits(inv_data([[1.01e-7, 2e-7], [3e-8, 9e-8]]))


def test_written_library_passes_the_flow_check(tmp_path):
    data = inv_data([[2e-8, 1.2e-7], [3e-8, 9e-8]])
    path = tmp_path / "data.json"
    path.write_text(json.dumps(data))
    out = liberty.write_from_json(str(path), str(tmp_path / "lib"), lef_dir=os.path.join(ROOT, "lef"))
    library = liberty.parse(open(out).read())
    assert liberty.flow_problems(library) == []
    pin = library.one("cell", INV).one("pin", "Y")
    assert pin.attributes["max_capacitance"] == "0.0402"
    assert liberty.lowered_capacitances(library) == [f"{CORNER}: {INV} pin Y: max_capacitance 0.0402 pf, under the "
                                                     "top of its load index, 0.05 pf"]


def test_library_at_the_load_top_has_no_note():
    assert liberty.lowered_capacitances(liberty.parse(flow_text())) == []


def test_unfit_library_is_not_written(tmp_path, monkeypatch):
    data = inv_data([[2e-8, 1.2e-7], [3e-8, 9e-8]])
    path = tmp_path / "data.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(liberty, "max_capacitances", lambda data, transitions: {(INV, "Y"): HEAVY})
    with pytest.raises(LibertyError, match=f"{CORNER}: {INV} pin Y: its rise slew at max_capacitance 0.05 pf "
                                           "reaches 120 ns"):
        liberty.write_from_json(str(path), str(tmp_path / "lib"), lef_dir=os.path.join(ROOT, "lef"))
    assert not (tmp_path / "lib").exists()


# TIE CELL THROUGH THE WRITER AND THE READER
TIE_CELL = "egmull__tie_1"


def tie_data():
    data = inv_data([[2e-8, 1e-7], [3e-8, 9e-8]])
    data["cells"][TIE_CELL] = {"arcs": [], "capacitance": {},
                               "leakage": [{"vector": {}, "state": None, "power": 3e-18}]}
    return data


def test_tie_is_written_with_constant_outputs_and_no_timing(tmp_path):
    path = tmp_path / "data.json"
    path.write_text(json.dumps(tie_data()))
    out = liberty.write_from_json(str(path), str(tmp_path / "lib"), lef_dir=os.path.join(ROOT, "lef"))
    library = liberty.parse(open(out).read())
    assert liberty.flow_problems(library) == []
    cell = library.one("cell", TIE_CELL)
    assert float(cell.attributes["area"]) == pytest.approx(liberty.cell_area(TIE_CELL, os.path.join(ROOT, "lef")))
    assert [pin.names[0] for pin in cell.find("pin")] == ["HI", "LO"]
    for name, function in (("HI", "1"), ("LO", "0")):
        pin = cell.one("pin", name)
        assert pin.attributes["direction"] == "output" and pin.attributes["function"] == function
        assert pin.attributes["max_capacitance"] == "0.05"
        assert not pin.groups
    leakages = cell.find("leakage_power")
    assert len(leakages) == 1 and "when" not in leakages[0].attributes
    assert float(leakages[0].attributes["value"]) == pytest.approx(3e-9)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(3e-9)
    assert liberty.lowered_capacitances(library) == []


def test_tie_model_is_written_from_the_written_liberty(tmp_path):
    path = tmp_path / "data.json"
    path.write_text(json.dumps(tie_data()))
    out = liberty.write_from_json(str(path), str(tmp_path / "lib"), lef_dir=os.path.join(ROOT, "lef"))
    text = verilog.model_text(liberty.parse(open(out).read()), TIE_CELL, out)
    assert "module egmull__tie_1 (HI, LO, VPWR, VGND, VPB, VNB);" in text
    assert "  assign HI = 1'b1;\n  assign LO = 1'b0;\n" in text


def test_tie_read_back_with_a_function_that_is_no_constant_fails(tmp_path):
    path = tmp_path / "data.json"
    path.write_text(json.dumps(tie_data()))
    out = liberty.write_from_json(str(path), str(tmp_path / "lib"), lef_dir=os.path.join(ROOT, "lef"))
    text = change(open(out).read(), TIE_CELL, 'function : "0";', 'function : "!HI";')
    library = liberty.parse(text)
    assert liberty.flow_problems(library) == [f"{CORNER}: {TIE_CELL} pin LO: has no timing group"]
    with pytest.raises(verilog.VerilogError, match=f"^{TIE_CELL}: the Liberty function '!HI' of pin LO is not "
                                                   "the constant 0$"):
        verilog.model_text(library, TIE_CELL, out)


# INTERNAL NODES
STATE = '''    statetable ("A", "IQ") {
      table : "L : - : L, H : - : H";
    }
'''
INTERNAL = '''    pin ("IQ") {
      direction : "internal";
    }
'''


def test_internal_pin_of_a_statetable_is_fit():
    text = change(flow_text(), "case_buf", '    pin ("A") {', STATE + INTERNAL + '    pin ("A") {')
    assert problems(text) == []


def test_internal_pin_without_a_statetable_fails():
    text = change(flow_text(), "case_buf", '    pin ("A") {', INTERNAL + '    pin ("A") {')
    assert problems(text) == [f"{CORNER}: case_buf pin IQ: direction reads 'internal'"]


def test_internal_pin_that_the_statetable_does_not_name_fails():
    text = change(flow_text(), "case_buf", '    pin ("A") {',
                  STATE + INTERNAL.replace('"IQ"', '"IQN"') + '    pin ("A") {')
    assert problems(text) == [f"{CORNER}: case_buf pin IQN: direction reads 'internal'"]
