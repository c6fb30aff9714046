import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT
from egmull import liberty
from egmull.checks import resetlimits
from egmull.checks.resetlimits import ResetError

LIB = os.path.join(ROOT, "lib", "egmull__tt_025C_1v80.lib")
LIB_0V50 = os.path.join(ROOT, "lib", "egmull__tt_025C_0v50.lib")
CLEAN = os.path.join(CASES, "resetlimits_clean.txt")


def lib_text():
    return open(LIB).read()


def limits():
    return resetlimits.read_limits(lib_text())


def clean_text():
    return open(CLEAN).read()


def case_line(text, index):
    return next(line for line in text.splitlines() if line.startswith(f"case {index} "))


def values(before=50.0, peak=50.0, low=50.0, end=50.0):
    return {"before": before, "peak": peak, "low": low, "end": end}


# READING THE LIBERTY
def test_liberty_gives_every_table_and_the_pulse_in_seconds():
    found = limits()
    assert found.vdd == 1.8
    assert sorted(found.tables) == [("recovery", "A"), ("recovery", "B"), ("removal", "A"), ("removal", "B")]
    index_1, index_2, rows = found.tables["recovery", "A"]
    assert index_1 == pytest.approx([20e-12, 100e-12, 500e-12])
    assert len(rows) == 3 and len(rows[0]) == 3
    index, widths = found.pulse
    assert index == pytest.approx([20e-12, 100e-12, 500e-12])
    assert len(widths) == 3 and all(10e-12 < width < 10e-9 for width in widths)
    assert 1e-15 < found.max_capacitance <= 50e-15
    assert found.slew_span == pytest.approx(0.6)
    points = pytest.approx([20e-12, 50e-12, 100e-12, 200e-12, 500e-12])
    assert found.falls == {"A": points, "B": points, "R": points}
    assert list(found.edges) == points


def test_falls_are_the_falling_index_and_the_pulse_takes_both_edges_up_to_max_transition():
    found = resetlimits.read_limits(open(LIB_0V50).read())
    falls = [24e-9, 60e-9, 120e-9, 240e-9, 600e-9]
    assert found.falls["A"] == pytest.approx(falls) and found.falls["R"] == pytest.approx(falls)
    assert list(found.edges) == pytest.approx(sorted(falls + [30e-9, 75e-9, 150e-9, 300e-9]))


def test_fs_tables_take_every_falling_transition_so_only_the_pulse_has_cases_off_its_points():
    found = resetlimits.read_limits(open(os.path.join(ROOT, "lib", "egmull__fs_125C_0v50.lib")).read())
    for (kind, related), (index_1, index_2, rows) in found.tables.items():
        assert index_1 == pytest.approx(found.falls[related]) and len(index_1) == 7
        assert index_2 == pytest.approx(found.falls["R"])
        assert len(rows) == 7 and all(len(line) == 7 for line in rows)
    falls = found.falls["R"]
    assert found.pulse[0] == pytest.approx([falls[0], falls[3], falls[6]])
    off = {case.kind for case in resetlimits.cases(found) if not case.tabled}
    assert off == {"pulse"}


def test_settle_is_ten_slowest_delays_at_the_heaviest_load_and_the_slowest_transition():
    found = limits()
    for transition in (20e-12, 500e-12, 1e-9):
        slowest = max(liberty.lookup(table_, min(max(transition, table_[0][0]), table_[0][-1]), table_[1][-1])
                      for table_ in found.delays)
        assert resetlimits.settle(found, transition) == pytest.approx(10 * slowest)
    assert resetlimits.settle(found, 500e-12) > resetlimits.settle(found, 20e-12)


@pytest.mark.parametrize("old, new, words", [
    ('timing_type : "min_pulse_width";', 'timing_type : "min_period";', "0 min_pulse_width groups"),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "time_unit reads"),
    ('cell ("egmull__c2r_1")', 'cell ("egmull__c2r_9")', "0 cells egmull__c2r_1"),
])
def test_missing_or_garbled_liberty_fails(old, new, words):
    text = lib_text()
    assert old in text
    with pytest.raises(ResetError, match=words):
        resetlimits.read_limits(text.replace(old, new, 1))


def pulse_group(body):
    text = f'library (x) {{ group (y) {{ {body} }} }}'
    return liberty.parse(text).find("group")[0]


def test_pulse_reads_a_scalar_or_a_table_over_the_clear_pins_transition():
    assert resetlimits.read_pulse(pulse_group('values ("0.2");'), 1e-9, "R") == ([], [pytest.approx(0.2e-9)])
    index, widths = resetlimits.read_pulse(pulse_group('index_1 ("0.1, 0.5"); values ("0.2, 0.9");'), 1e-9, "R")
    assert index == pytest.approx([0.1e-9, 0.5e-9]) and widths == pytest.approx([0.2e-9, 0.9e-9])


@pytest.mark.parametrize("body, words", [
    ('index_1 ("0.1, 0.5"); values ("0.2");', "holds 1 values for 2 transitions"),
    ('index_1 ("0.5, 0.1"); values ("0.2, 0.9");', "do not rise"),
    ('index_1 ("0.1, 0.5");', "holds 0 values"),
])
def test_garbled_pulse_table_fails(body, words):
    with pytest.raises(ResetError, match=words):
        resetlimits.read_pulse(pulse_group(body), 1e-9, "R")


def test_missing_recovery_table_fails():
    text = lib_text()
    start = text.index('cell ("egmull__c2r_1")')
    at = text.index('timing_type : "recovery_falling";', start)
    with pytest.raises(ResetError, match="no recovery_falling table against"):
        resetlimits.read_limits(text[:at] + text[at:].replace('timing_type : "recovery_falling";',
                                                              'timing_type : "skew_falling";', 1))


def test_max_transition_under_every_delay_table_point_fails():
    text = lib_text()
    start = text.index('cell ("egmull__c2r_1")')
    with pytest.raises(ResetError, match="no delay table from A up to its max_transition"):
        resetlimits.read_limits(text[:start] + text[start:].replace("max_transition : 0.5;",
                                                                    "max_transition : 0.01;", 1))


def test_cut_liberty_fails():
    with pytest.raises(ResetError):
        resetlimits.read_limits(lib_text()[:5000])


# READING A TABLE AS A TIMING TOOL DOES
def test_a_table_reads_linearly_between_its_points_and_past_them():
    assert liberty.read_1d([1.0, 3.0], [10.0, 30.0], 2.0) == pytest.approx(20.0)
    assert liberty.read_1d([1.0, 3.0], [10.0, 30.0], 5.0) == pytest.approx(50.0)
    assert liberty.read_1d([1.0, 3.0], [10.0, 30.0], 0.0) == pytest.approx(0.0)
    assert liberty.read_1d([1.0, 3.0, 4.0], [10.0, 30.0, 20.0], 6.0) == pytest.approx(0.0)
    assert liberty.read_1d([], [7.0], 99.0) == 7.0
    assert liberty.read_1d([2.0], [7.0], 99.0) == 7.0
    table_ = ([1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [5.0, 4.0]])
    assert liberty.read_2d(table_, 2.0, 15.0) == pytest.approx(3.0)
    assert liberty.read_2d(table_, 3.0, 30.0) == pytest.approx(3.0)
    assert liberty.read_2d(table_, 5.0, 10.0) == pytest.approx(9.0)


def test_recovery_past_the_old_two_point_table_reads_as_the_issue_reads_it():
    # fs_125C_0v50's recovery against A before its index reached max_transition
    # (ns), read at 277.21 ns on A and on R; by hand about -110.6 ns.
    table_ = ([2.7, 43.4741], [2.7, 43.4741], [[2.8459, 10.3445], [36.0868, 35.0314]])
    assert liberty.read_2d(table_, 277.21, 277.21) == pytest.approx(-110.6, abs=0.1)


# CASES AND THEIR TIMES
def test_every_grid_point_load_and_held_state_is_a_case():
    found = limits()
    case_list = resetlimits.cases(found)
    loads = sorted({1e-15, 20e-15, found.max_capacitance})
    tabled = [case for case in case_list if case.tabled]
    index, widths = found.pulse
    points = len(index) or 1
    size = len(found.tables["recovery", "A"][0])
    assert len(tabled) == 2 * 2 * size * size * 3 + 2 * points * 3
    assert sorted({case.load for case in tabled}) == loads
    pulses = [case for case in tabled if case.kind == "pulse"]
    assert [case.side for case in pulses[::3 * points]] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert all(case.related_transition == case.clear_transition for case in pulses)


def test_every_falling_transition_pair_and_edge_off_the_tables_is_a_case_at_its_kinds_load():
    found = limits()
    case_list = resetlimits.cases(found)
    off = [case for case in case_list if not case.tabled]
    size = len(found.tables["recovery", "A"][0])
    points = len(found.pulse[0]) or 1
    assert len(off) == 2 * 2 * (25 - size * size) + 2 * 2 * (5 - points)
    assert {case.load for case in off if case.kind == "recovery"} == {found.max_capacitance}
    assert {case.load for case in off if case.kind == "removal"} == {1e-15}
    assert {case.load for case in off if case.kind == "pulse"} == {1e-15, found.max_capacitance}
    for case in off:
        if case.kind == "pulse":
            assert case.value == pytest.approx(liberty.read_1d(*found.pulse, case.clear_transition))
        else:
            table_ = found.tables[case.kind, case.related]
            assert case.value == pytest.approx(liberty.read_2d(table_, case.related_transition,
                                                                   case.clear_transition))


def half_point(edge):
    start, ramp = edge
    return start + ramp / 2


@pytest.mark.parametrize("value", [-30e-12, 40e-12])
def test_recovery_releases_the_clear_pin_its_value_before_the_fall(value):
    found = limits()
    case = resetlimits.Case("recovery", "A", {"B": 1}, 20e-12, 100e-12, value, 1e-15)
    levels, edges, look, window, end, tmax = resetlimits.schedule(case, found)
    assert levels["A"] == (1, 0, 0) and levels["B"] == (1, 1, 1) and levels["R"] == (1, 0, 0)
    assert half_point(edges["A"][0]) - half_point(edges["R"][0]) == pytest.approx(value)
    assert look == min(edges["A"][0][0], edges["R"][0][0])
    assert window == pytest.approx(half_point(edges["R"][0]))
    assert 0 < tmax < 20e-12 / 0.6 and end < edges["R"][1][0]


@pytest.mark.parametrize("related, clear", [(20e-12, 500e-12), (500e-12, 20e-12)])
def test_tmax_is_an_eighth_of_the_fastest_ramp_and_a_thousandth_of_a_phase(related, clear):
    found = limits()
    case = resetlimits.Case("recovery", "A", {"B": 1}, related, clear, 40e-12, 1e-15)
    tmax = resetlimits.schedule(case, found)[-1]
    wait = resetlimits.settle(found, 500e-12)
    assert tmax == pytest.approx(min(20e-12 / 0.6 / 8, wait / 1000))
    assert tmax == pytest.approx(20e-12 / 0.6 / 8)


def test_removal_releases_the_clear_pin_its_value_after_the_fall():
    found = limits()
    case = resetlimits.Case("removal", "B", {"A": 1}, 100e-12, 20e-12, 70e-12, 20e-15)
    levels, edges, look, window, end, tmax = resetlimits.schedule(case, found)
    assert levels["B"] == (1, 0, 0) and levels["A"] == (1, 1, 1)
    assert half_point(edges["R"][0]) - half_point(edges["B"][0]) == pytest.approx(70e-12)
    assert window == look


def test_pulse_is_its_width_between_half_points_after_the_state_is_stored():
    found = limits()
    case = resetlimits.Case("pulse", "R", {"A": 1, "B": 0}, 20e-12, 20e-12, 130e-12, 1e-15)
    levels, edges, look, window, end, tmax = resetlimits.schedule(case, found)
    assert levels["A"] == (0, 1, 1) and levels["B"] == (0, 1, 0) and levels["R"] == (0, 1, 0)
    assert half_point(edges["R"][1]) - half_point(edges["R"][0]) == pytest.approx(130e-12)
    assert edges["B"][1][0] + edges["B"][1][1] < look
    assert window == pytest.approx(half_point(edges["R"][1]))


def test_pulse_shorter_than_its_ramp_is_a_triangle_of_the_same_width():
    found = limits()
    ramp = 200e-12 / 0.6
    case = resetlimits.Case("pulse", "R", {"A": 1, "B": 0}, 200e-12, 200e-12, 0.5 * ramp, 1e-15)
    levels, edges, look, window, end, tmax = resetlimits.schedule(case, found)
    (t1, r1), (t2, r2) = edges["R"]
    apex = levels["R"][1]
    assert apex == pytest.approx(0.75)
    assert r1 / apex == pytest.approx(ramp) and r2 / apex == pytest.approx(ramp)
    assert t2 > t1 + r1
    rise = t1 + 0.5 / apex * r1
    fall = t2 + (apex - 0.5) / apex * r2
    assert fall - rise == pytest.approx(0.5 * ramp, rel=1e-4)


def test_pulse_without_a_width_fails():
    found = limits()
    case = resetlimits.Case("pulse", "R", {"A": 1, "B": 0}, 20e-12, 20e-12, 0.0, 1e-15)
    with pytest.raises(ResetError, match="no width"):
        resetlimits.schedule(case, found)


def test_deck_echoes_one_line_a_case():
    found = limits()
    case_list = resetlimits.cases(found)
    text = resetlimits.deck(case_list, found, "tt_025C_1v80", "header.spice", "cells.spice")
    assert text.count('echo "case ') == len(case_list)
    assert text.count("\ntran ") == len(case_list)
    assert ".include header.spice" in text and text.rstrip().endswith(".end")


# READING THE LOG
def test_clean_log_gives_every_case_in_percent():
    case_list = resetlimits.cases(limits())
    found = resetlimits.read_log(clean_text(), case_list, 1.8)
    assert len(found) == len(case_list)
    first = next(index for index, case in enumerate(case_list) if case.kind == "pulse")
    peak = float(case_line(clean_text(), first).split("peak=")[1].split()[0])
    assert found[first]["before"] == pytest.approx(100)
    assert found[first]["peak"] == pytest.approx(100 * peak / 1.8)


@pytest.mark.parametrize("old, new, words", [
    ("peak=", "peek=", "garbled line"),
    ("end=", "end=x", "end reads 'x"),
    ("low=", "low=-1e+30 old=", "garbled line"),
    ("low=", "low=-1e+30 x", "garbled line"),
])
def test_broken_case_line_fails(old, new, words):
    text = clean_text()
    line = case_line(text, 7)
    with pytest.raises(ResetError, match=words):
        resetlimits.read_log(text.replace(line, line.replace(old, new, 1)), resetlimits.cases(limits()), 1.8)


def test_unmeasured_figure_fails():
    text = clean_text()
    line = case_line(text, 7)
    broken = " ".join(word if not word.startswith("before=") else "before=-1e+30" for word in line.split())
    with pytest.raises(ResetError, match="case 7 .*before was not measured"):
        resetlimits.read_log(text.replace(line, broken), resetlimits.cases(limits()), 1.8)


def test_missing_case_fails():
    text = clean_text()
    with pytest.raises(ResetError, match="case 12 .*no result in the log"):
        resetlimits.read_log(text.replace(case_line(text, 12) + "\n", ""), resetlimits.cases(limits()), 1.8)


def test_case_the_deck_has_not_fails():
    with pytest.raises(ResetError, match="garbled line"):
        case_list = resetlimits.cases(limits())
        resetlimits.read_log(clean_text() + f"case {len(case_list)} before=0 peak=0 low=0 end=0\n", case_list, 1.8)


def test_log_cut_short_or_stopped_fails():
    case_list = resetlimits.cases(limits())
    with pytest.raises(ResetError, match="ends before"):
        resetlimits.read_log(clean_text().replace("\ndone", "\n"), case_list, 1.8)
    with pytest.raises(ResetError, match="stopped early"):
        resetlimits.read_log(clean_text() + "doAnalyses: TRAN:  Timestep too small\n", case_list, 1.8)


# VERDICTS AND FIGURES
@pytest.mark.parametrize("kind, figures, holds", [
    ("pulse", dict(peak=49.9, end=9.9), True),
    ("pulse", dict(peak=50.1, end=9.9), False),
    ("pulse", dict(peak=49.9, end=10.1), False),
    ("removal", dict(peak=49.9, end=9.9), True),
    ("removal", dict(peak=50.1, end=0.0), False),
    ("removal", dict(peak=20.0, end=10.1), False),
    ("recovery", dict(low=50.1, end=90.1), True),
    ("recovery", dict(low=49.9, end=99.0), False),
    ("recovery", dict(low=60.0, end=89.9), False),
])
def test_verdict_just_either_side_of_each_limit(kind, figures, holds):
    case = resetlimits.Case(kind, "A", {"B": 1}, 1e-9, 1e-9, 1e-9, 1e-15)
    assert resetlimits.verdict(case, values(**figures)) is holds


def judged(kinds, levels):
    """judge's figures with each case's peak and end from levels(index, case)."""
    found = {}
    for index, case in enumerate(kinds):
        peak, end = levels(index, case)
        before = 100.0 if case.kind == "pulse" else 0.0
        found[index] = values(before=before, peak=peak, low=end, end=end)
    return resetlimits.judge(kinds, found)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_take_the_worst_case_in_either_order(order):
    kinds = [resetlimits.Case(kind, "A", {"B": 1}, 1e-9, 1e-9, 1e-9, load)
             for kind in ("pulse", "recovery", "removal") for load in (1e-15, 20e-15)]
    pair = [(5.0, 60.0), (30.0, 95.0)]
    figures = judged(kinds, lambda index, case: pair[order[index % 2]])
    assert figures["pulse_peak_pct"] == 30.0 and figures["pulse_end_pct"] == 95.0
    assert figures["removal_peak_pct"] == 30.0 and figures["removal_end_pct"] == 95.0
    assert figures["recovery_low_pct"] == 60.0 and figures["recovery_end_pct"] == 60.0
    assert figures["any_edge_pulse_peak_pct"] == 30.0 and figures["any_edge_recovery_low_pct"] == 60.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_off_the_tables_count_only_for_any_edge(order):
    kinds = [resetlimits.Case(kind, "A", {"B": 1}, 1e-9, 1e-9, 1e-9, 1e-15, tabled=tabled)
             for kind in ("pulse", "recovery", "removal") for tabled in (order[0] == 0, order[0] == 1)]
    figures = judged(kinds, lambda index, case: (5.0, 60.0) if case.tabled else (30.0, 95.0))
    assert figures["pulse_peak_pct"] == 5.0 and figures["any_edge_pulse_peak_pct"] == 30.0
    assert figures["removal_end_pct"] == 60.0 and figures["any_edge_removal_end_pct"] == 95.0
    assert figures["recovery_low_pct"] == 60.0 and figures["any_edge_recovery_low_pct"] == 60.0
    assert figures["recovery_end_pct"] == 60.0 and figures["any_edge_recovery_end_pct"] == 60.0


@pytest.mark.parametrize("kind, before, words", [
    ("pulse", 89.9, "stored 1 stands at 89.9 % before the pulse"),
    ("recovery", 10.1, "output stands at 10.1 % under the clear pin"),
    ("removal", 10.1, "output stands at 10.1 % under the clear pin"),
])
def test_case_that_starts_from_the_wrong_state_fails(kind, before, words):
    case = resetlimits.Case(kind, "A", {"B": 1}, 1e-9, 1e-9, 1e-9, 1e-15)
    with pytest.raises(ResetError, match=words):
        resetlimits.judge([case], {0: values(before=before)})


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert resetlimits.main([]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ResetError, match="cannot read"):
        resetlimits.run(str(tmp_path / "none.lib"), "tt_025C_1v80", "h", "n", str(tmp_path))


# AGAINST OPENSTA
def sta_reads(lib, slew):
    script = os.path.join(CASES, "sta_reset_read.tcl")
    env = dict(os.environ, EGMULL_LIB=lib, EGMULL_SLEW=f"{slew:g}")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], env=env, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    found = {}
    for kind, sign in (("recovery", -1.0), ("removal", 1.0)):
        match = re.search(rf"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library {kind} time", run.stdout, re.MULTILINE)
        assert match, f"OpenSTA printed no {kind} time:\n{run.stdout}"
        found[kind] = sign * float(match.group(1)) * 1e-9
    return found


@pytest.mark.parametrize("slew", [1.0, 20.0, 277.21, 700.0, 1500.0])
def test_tables_read_as_opensta_reads_them_between_and_past_the_points(slew):
    lib = os.path.join(ROOT, "lib", "egmull__fs_125C_0v50.lib")
    found = resetlimits.read_limits(open(lib).read())
    for kind, value in sta_reads(lib, slew).items():
        ours = liberty.read_2d(found.tables[kind, "A"], slew * 1e-9, slew * 1e-9)
        assert ours == pytest.approx(value, abs=1e-12)

