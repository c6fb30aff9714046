import os
import shutil

import pytest

from conftest import CASES, ROOT
from egmull import char, kitcmp

PDK_ROOT = os.environ.get("PDK_ROOT", "")
COMMAND = "python3 -m egmull.kitcmp"


def figures(scale=1.0):
    return {"delay_rise": 2e-10 * scale, "delay_fall": 1e-10 * scale, "slew_rise": 2e-10, "slew_fall": 1e-10,
            "energy_rise": 1e-14, "energy_fall": -1e-15, "leakage": 3e-10}


def entry(scale=1.0, silent=()):
    found = figures(scale)
    for edge in silent:
        for name in ("delay", "slew", "energy"):
            del found[f"{name}_{edge}"]
    return {"figures": found, "silent": list(silent), "quiet_arcs": [f"A_{edge}" for edge in silent]}


def tie_entry(high=0.5, low=-6.9e-166, leakage=2e-13):
    return {"figures": {"leakage": leakage}, "silent": [], "quiet_arcs": [], "levels": {"HI": high, "LO": low}}


def results(kit_entry, tie=None):
    cells = {}
    for number, (own, kit, _) in enumerate(kitcmp.PAIRS):
        if kitcmp.constant(kit):
            cells[own], cells[kit] = tie or tie_entry(), tie_entry(0.5, 0.0, 0.0)
        else:
            cells[own], cells[kit] = entry(number + 1), entry(number + 2)
    cells["sky130_fd_sc_hd__inv_1"] = kit_entry
    return [{"corner": "ss_n40C_0v50", "vdd": 0.5, "temp": -40.0, "shared": True, "load": 2e-14,
             "transitions": {"rise": 9.874e-6, "fall": 9.874e-6}, "wait": 6e-3, "points": 20, "seconds": 80.0,
             "cells": cells}]


AREAS = {cell: 7.5072 for pair in kitcmp.PAIRS for cell in pair[:2]}
AREAS["sky130_fd_sc_hd__inv_1"] = 3.7536


def write(tmp_path, cell, text):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / f"{cell}.spice").write_text(text)


# REPORT
def test_report_lists_every_cell_with_its_figures():
    text = kitcmp.report(results(entry()), AREAS, COMMAND, "2026-12-21", "45")
    assert "| egmull__inv_1 | 7.507 | 0.0002 | 0.0001 |" in text
    assert "| sky130_fd_sc_hd__inv_1 | 3.754 | 0.0002 | 0.0001 |" in text
    assert "9.874 us on both edges" in text
    assert "| all, side by side |" not in text
    assert "none within" not in text and "did not come" not in text


def test_input_edges_of_each_side_are_named():
    data = results(entry())
    data[0].update(corner="tt_025C_0v50", shared=False, transitions={"rise": 1.5e-7, "fall": 1.2e-7})
    text = kitcmp.report(data, AREAS, COMMAND, "2026-12-21", "45")
    assert "150 ns rising and 120 ns falling." in text


@pytest.mark.parametrize("rise, fall, where", [(8.7e-6, 13.2e-6, "between"), (13.2e-6, 8.7e-6, "between"),
                                               (9.9e-6, 13.2e-6, "not between"), (8.7e-6, 9.8e-6, "not between")])
def test_shared_edge_is_placed_against_inv_1_slews(rise, fall, where):
    data = results(entry())
    data[0]["cells"]["egmull__inv_1"]["figures"].update(slew_rise=rise, slew_fall=fall)
    text = kitcmp.report(data, AREAS, COMMAND, "2026-12-21", "45")
    assert f"9.874 us on both edges, the fourth point of the shared index, {where} egmull__inv_1's" in text


def test_shared_edge_beside_a_silent_inv_1_edge_is_not_placed():
    data = results(entry())
    data[0]["cells"]["egmull__inv_1"] = entry(silent=("rise",))
    text = kitcmp.report(data, AREAS, COMMAND, "2026-12-21", "45")
    assert "shared index, not between egmull__inv_1's" in text


def test_shared_index_with_unequal_edges_fails():
    data = results(entry())
    data[0]["transitions"] = {"rise": 9.874e-6, "fall": 9.8e-6}
    with pytest.raises(kitcmp.CompareError, match="ss_n40C_0v50: one index serves both edges"):
        kitcmp.report(data, AREAS, COMMAND, "2026-12-21", "45")


@pytest.mark.parametrize("silent", [("rise",), ("fall",), ("fall", "rise")])
def test_edge_that_does_not_come_is_reported_with_the_time_waited(silent):
    text = kitcmp.report(results(entry(silent=silent)), AREAS, COMMAND, "2026-12-21", "45")
    row = next(line for line in text.splitlines() if line.startswith("| sky130_fd_sc_hd__inv_1 | 3.754 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    columns = {"delay_rise": 2, "delay_fall": 3, "slew_rise": 4, "slew_fall": 5, "energy_rise": 6, "energy_fall": 7}
    for key, column in columns.items():
        if key.split("_")[1] in silent:
            assert cells[column] == "none within 6 ms"
        else:
            assert cells[column] != "none within 6 ms" and float(cells[column])
    assert (f"| ss_n40C_0v50 | sky130_fd_sc_hd__inv_1 | {' and '.join(silent)} | 6 ms | "
            f"{', '.join(f'A_{edge}' for edge in silent)} |") in text


def test_tie_cells_give_levels_and_leakage_only():
    text = kitcmp.report(results(entry()), AREAS, COMMAND, "2026-12-21", "45")
    assert "| egmull__tie_1 | 7.507 | 0.5 | 0 | 0.2 |" in text
    assert "| sky130_fd_sc_hd__conb_1 | 7.507 | 0.5 | 0 | 0 |" in text


@pytest.mark.parametrize("tie", [{"figures": {"leakage": 1e-13}, "silent": [], "quiet_arcs": []},
                                 {"figures": {}, "silent": [], "quiet_arcs": [], "levels": {"HI": 0.5, "LO": 0}},
                                 {"figures": {"leakage": 1e-13}, "silent": [], "quiet_arcs": [],
                                  "levels": {"HI": 0.5}}])
def test_tie_cell_without_levels_or_leakage_fails(tie):
    with pytest.raises(kitcmp.CompareError, match="egmull__tie_1 at ss_n40C_0v50: no levels of HI and LO"):
        kitcmp.report(results(entry(), tie), AREAS, COMMAND, "2026-12-21", "45")


def test_silent_edge_with_a_figure_left_fails():
    broken = entry(silent=("rise",))
    broken["figures"]["delay_rise"] = 1e-9
    with pytest.raises(kitcmp.CompareError, match="sky130_fd_sc_hd__inv_1 at ss_n40C_0v50: .*rise"):
        kitcmp.report(results(broken), AREAS, COMMAND, "2026-12-21", "45")


def test_missing_figure_of_an_edge_that_came_fails():
    broken = entry()
    del broken["figures"]["slew_fall"]
    with pytest.raises(kitcmp.CompareError, match="sky130_fd_sc_hd__inv_1 at ss_n40C_0v50: no slew_fall"):
        kitcmp.report(results(broken), AREAS, COMMAND, "2026-12-21", "45")


# LOG
def point_line(index, d1="1e-05", s1="2e-05"):
    return (f"point {index} d={d1} s={s1} q=-1e-15 qin=1e-15 ia=-1e-15 tm=1e-07 st=1e-04 "
            f"d1={d1} s1={s1}")


def test_points_without_an_edge_are_found():
    text = "\n".join([point_line(0), point_line(1, d1="", s1=""), point_line(2, s1=""), point_line(3)])
    assert kitcmp.silent_points(text) == {1, 2}


def test_refused_transient_after_a_silent_point_is_no_abort():
    refused = ["Error: TSTEP is invalid, must be greater than zero.", "",
               "TSTOP is invalid, must be greater than zero.", "in   .tran 0", "", "tran simulation(s) aborted"]
    text = "\n".join([point_line(0)] + refused + [point_line(1, d1="", s1=""), point_line(2), "done"])
    kept = kitcmp.without_unrun_aborts(text)
    assert "aborted" not in kept and "point 2 " in kept
    assert kitcmp.silent_points(kept) == {1}


def test_true_abort_is_kept():
    abort = ["doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 2.5e-25", "tran simulation(s) aborted"]
    text = "\n".join([point_line(0)] + abort + [point_line(1), "done"])
    kept = kitcmp.without_unrun_aborts(text)
    assert kept.count("aborted") == 1 and "Timestep too small" in kept
    assert kitcmp.silent_points(kept) == set()


# FIGURES
@pytest.mark.parametrize("first, second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_summary_keeps_the_slower_side_state(first, second):
    arc = {"output_edge": "rise", "delay": [[first]], "slew": [[1e-9]], "energy": [[1e-15]]}
    other = {"output_edge": "rise", "delay": [[second]], "slew": [[2e-9]], "energy": [[2e-15]]}
    data = {"arcs": [arc, other], "leakage": [{"power": 1e-12}, {"power": 3e-12}]}
    result = kitcmp.summary(data)
    assert result["delay_rise"] == 3e-9
    assert result["slew_rise"] == 2e-9
    assert result["leakage"] == pytest.approx(2e-12)


def test_summary_without_a_leakage_state_fails():
    with pytest.raises(kitcmp.CompareError, match="no stable state"):
        kitcmp.summary({"arcs": [], "leakage": []})


# INPUT EDGES
@pytest.mark.parametrize("name", ["ss_n40C_0v50", "sf_n40C_0v50", "fs_125C_0v50"])
def test_shared_corner_takes_the_middle_of_its_index_on_both_edges(name):
    corner = char.corner(name)
    bottom, top = char.SHARED_INDEX_NS[name]
    edges = kitcmp.input_edges(corner)
    assert edges["rise"] == edges["fall"] == pytest.approx(((bottom * top) ** 0.5) * 1e-9)
    assert edges["rise"] == corner.transitions("rise")[3]


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_025C_0v50"])
def test_typical_corner_takes_each_edge_scale(name):
    corner = char.corner(name)
    rising, falling = char.SCALES_NS[name]
    edges = kitcmp.input_edges(corner)
    assert edges["rise"] == pytest.approx(rising * 1e-9)
    assert edges["fall"] == pytest.approx(falling * 1e-9)


def test_comparison_runs_every_corner_of_the_specification():
    assert sorted(kitcmp.CORNERS) == sorted(corner.name for corner in char.corners())


# KIT NETLISTS
def test_kit_netlist_with_a_missing_port_fails(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(os.path.join(CASES, "kitcmp_maj3_missing_c.spice"), extracted / "sky130_fd_sc_hd__maj3_1.spice")
    with pytest.raises(kitcmp.CompareError, match="has ports A B VGND VNB VPB VPWR X, but the kit's order is "
                                                  "A B C VGND VNB VPB VPWR X"):
        kitcmp.kit_subject("sky130_fd_sc_hd__maj3_1", {"C": "X"}, "k1", build=str(tmp_path))


@pytest.mark.parametrize("case, cell", [("kitcmp_inv_a_y_swapped.spice", "sky130_fd_sc_hd__inv_1"),
                                        ("kitcmp_buf_supplies_swapped.spice", "sky130_fd_sc_hd__buf_2")])
def test_kit_netlist_with_two_ports_swapped_fails(tmp_path, case, cell):
    write(tmp_path, cell, open(os.path.join(CASES, case)).read())
    with pytest.raises(kitcmp.CompareError, match=f"{cell}: .* has ports .*, but the kit's order is"):
        kitcmp.kit_subject(cell, {}, "k0", build=str(tmp_path))


def test_kit_netlist_in_the_kit_order_is_taken(tmp_path):
    write(tmp_path, "sky130_fd_sc_hd__buf_2",
          ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    subject = kitcmp.kit_subject("sky130_fd_sc_hd__buf_2", {}, "k0", build=str(tmp_path))
    assert subject.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert subject.logic.output == "X"


def test_kit_cdl_port_order_across_continuation_lines(tmp_path):
    kit = tmp_path / kitcmp.KIT_CDL
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n.SUBCKT sky130_fd_sc_hd__inv_1 A VGND\n+ VNB VPB\n+ VPWR Y\nMMIN1 Y A VGND VNB nfet_01v8\n"
                   ".ENDS sky130_fd_sc_hd__inv_1\n")
    assert kitcmp.kit_ports("sky130_fd_sc_hd__inv_1", str(tmp_path)) == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


@pytest.mark.parametrize("text, words", [
    (None, "cannot read the kit's CDL"),
    ("* kit\n.SUBCKT sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ENDS\n", "holds no subcircuit"),
    ("* kit\n.SUBCKT sky130_fd_sc_hd__inv_1\n.ENDS\n", "gives sky130_fd_sc_hd__inv_1 no ports"),
])
def test_kit_cdl_missing_or_without_the_cell_fails(tmp_path, text, words):
    if text is not None:
        kit = tmp_path / kitcmp.KIT_CDL
        kit.parent.mkdir(parents=True)
        kit.write_text(text)
    with pytest.raises(kitcmp.CompareError, match=words):
        kitcmp.kit_ports("sky130_fd_sc_hd__inv_1", str(tmp_path))


def test_every_kit_cell_of_the_comparison_is_in_the_kit_cdl():
    for _, kit, tied in kitcmp.PAIRS:
        ports = kitcmp.kit_ports(kit, PDK_ROOT)
        assert set(ports) >= set(kitcmp.SUPPLIES) | set(tied)


# STORED RUN
def stored_corner(monkeypatch, text):
    """ss_n40C_0v50 read from a stored log of `python3 -m egmull.kitcmp`, without ngspice."""
    monkeypatch.chdir(ROOT)
    corner = char.corner("ss_n40C_0v50")
    return kitcmp.compare_corner(corner, os.path.join(ROOT, "build"), PDK_ROOT, log_text=text)


def test_stored_run_reports_kit_edges_that_did_not_come(monkeypatch):
    result = stored_corner(monkeypatch, open(os.path.join(CASES, "kitcmp_ss_log.txt")).read())
    cells = result["cells"]
    assert cells["sky130_fd_sc_hd__inv_1"]["silent"] == ["rise"]
    assert cells["sky130_fd_sc_hd__maj3_1"]["silent"] == ["fall", "rise"]
    assert not any(key.endswith("_rise") for key in cells["sky130_fd_sc_hd__inv_1"]["figures"])
    for own, _, _ in kitcmp.PAIRS:
        assert cells[own]["silent"] == []
    assert cells["sky130_fd_sc_hd__conb_1"]["levels"] == {"HI": 0.5, "LO": 0.0}
    areas = {cell: 1.0 for pair in kitcmp.PAIRS for cell in pair[:2]}
    text = kitcmp.report([result], areas, COMMAND, "2026-12-21", "45")
    row = next(line for line in text.splitlines() if line.startswith("| sky130_fd_sc_hd__inv_1 |"))
    assert row.startswith("| sky130_fd_sc_hd__inv_1 | 1.000 | none within 6 ms | 26.88 | none within 6 ms |")


def test_stored_run_with_a_true_abort_fails(monkeypatch):
    lines = open(os.path.join(CASES, "kitcmp_ss_log.txt")).read().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("point 4 "))
    lines[index:index] = ['doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 2.5e-25: trouble with node "xo1.y"',
                          "tran simulation(s) aborted"]
    with pytest.raises(char.CharError, match="ss_n40C_0v50 .*stopped early"):
        stored_corner(monkeypatch, "\n".join(lines) + "\n")


def test_stored_run_cut_short_fails(monkeypatch):
    text = open(os.path.join(CASES, "kitcmp_ss_log.txt")).read().replace("done\n", "")
    with pytest.raises(char.CharError, match="ss_n40C_0v50: the log ends before"):
        stored_corner(monkeypatch, text)


def test_stored_run_with_a_garbled_point_fails(monkeypatch):
    text = open(os.path.join(CASES, "kitcmp_ss_log.txt")).read().replace(" s=4.82898E-06 ", " s 4.82898E-06 ")
    with pytest.raises(char.CharError, match="ss_n40C_0v50 point 4 .*garbled line"):
        stored_corner(monkeypatch, text)
