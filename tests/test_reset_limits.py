import os

import pytest

from conftest import CASES, ROOT
from egmull.checks import resetlimits
from egmull.checks.resetlimits import ResetError

LIB = os.path.join(ROOT, "lib", "egmull__tt_025C_1v80.lib")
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
    assert index_1 == pytest.approx([20e-12, 100e-12])
    assert len(rows) == 2 and len(rows[0]) == 2
    assert 10e-12 < found.pulse_width < 10e-9
    assert 1e-15 < found.max_capacitance <= 50e-15
    assert found.slew_span == pytest.approx(0.6)
    assert found.settle > 10 * found.pulse_width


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


def test_missing_recovery_table_fails():
    text = lib_text()
    start = text.index('cell ("egmull__c2r_1")')
    at = text.index('timing_type : "recovery_falling";', start)
    with pytest.raises(ResetError, match="no recovery_falling table against"):
        resetlimits.read_limits(text[:at] + text[at:].replace('timing_type : "recovery_falling";',
                                                              'timing_type : "skew_falling";', 1))


def test_cut_liberty_fails():
    with pytest.raises(ResetError):
        resetlimits.read_limits(lib_text()[:5000])


# CASES AND THEIR TIMES
def test_every_grid_point_load_and_held_state_is_a_case():
    found = limits()
    case_list = resetlimits.cases(found)
    loads = sorted({1e-15, 20e-15, found.max_capacitance})
    assert len(case_list) == 2 * 2 * 4 * 3 + 2 * 3
    assert sorted({case.load for case in case_list}) == loads
    pulses = [case for case in case_list if case.kind == "pulse"]
    assert [case.side for case in pulses[::3]] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert all(case.value == found.pulse_width for case in pulses)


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


def test_pulse_no_longer_than_its_ramp_fails():
    found = limits()
    case = resetlimits.Case("pulse", "R", {"A": 1, "B": 0}, 20e-12, 20e-12, 20e-12 / 0.6, 1e-15)
    with pytest.raises(ResetError, match="no longer than its ramp"):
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
    found = resetlimits.read_log(clean_text(), resetlimits.cases(limits()), 1.8)
    assert len(found) == 54
    assert found[48]["before"] == pytest.approx(100)
    assert found[48]["peak"] == pytest.approx(100 * 0.460686 / 1.8)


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
        resetlimits.read_log(clean_text() + "case 54 before=0 peak=0 low=0 end=0\n", resetlimits.cases(limits()), 1.8)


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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_take_the_worst_case_in_either_order(order):
    kinds = [resetlimits.Case(kind, "A", {"B": 1}, 1e-9, 1e-9, 1e-9, load)
             for kind in ("pulse", "recovery", "removal") for load in (1e-15, 20e-15)]
    pair = [(5.0, 60.0), (30.0, 95.0)]
    found = {}
    for index, case in enumerate(kinds):
        peak, end = pair[order[index % 2]]
        before = 100.0 if case.kind == "pulse" else 0.0
        found[index] = values(before=before, peak=peak, low=end, end=end)
    figures = resetlimits.judge(kinds, found)
    assert figures["pulse_peak_pct"] == 30.0 and figures["pulse_end_pct"] == 95.0
    assert figures["removal_peak_pct"] == 30.0 and figures["removal_end_pct"] == 95.0
    assert figures["recovery_low_pct"] == 60.0 and figures["recovery_end_pct"] == 60.0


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
