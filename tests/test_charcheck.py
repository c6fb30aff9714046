import os
import re
import shutil

import pytest

from conftest import CASES, ROOT
from egmull import char, charcheck

HIGH = charcheck.HIGH


def read_case(name):
    return open(os.path.join(CASES, name)).read()


def offline_runs(log=None, char_log=None):
    """The 1.8 V figures from stored logs, without ngspice."""
    deck, values = charcheck.independent_run(HIGH, ROOT, log_text=log or read_case("charcheck_clean.txt"))
    figures = charcheck.characteriser_run(HIGH, ROOT, log_text=char_log or read_case("charcheck_char_clean.txt"))
    return charcheck.Runs({HIGH: figures}, {HIGH: (deck, values)})


def offline_checks(runs):
    return ([charcheck.energy_check(runs, HIGH, charcheck.OWN_INV, edge) for edge in ("rise", "fall")]
            + [charcheck.delay_check(runs, edge) for edge in ("rise", "fall")]
            + [charcheck.slew_check(runs, edge) for edge in ("rise", "fall")])


def swap_lines(text, first, second):
    lines = text.splitlines()
    a = next(i for i, line in enumerate(lines) if line.startswith(f"point {first} "))
    b = next(i for i, line in enumerate(lines) if line.startswith(f"point {second} "))
    lines[a], lines[b] = (lines[b].replace(f"point {second} ", f"point {first} "),
                          lines[a].replace(f"point {first} ", f"point {second} "))
    return "\n".join(lines) + "\n"


# COMPARISON
def test_agreement_at_and_just_past_the_tolerance():
    assert charcheck.agrees(1.1, 1.0, 0.1 + 1e-12)
    assert charcheck.agrees(0.9, 1.0, 0.1 + 1e-12)
    assert not charcheck.agrees(1.1, 1.0, 0.099)
    assert not charcheck.agrees(0.9, 1.0, 0.099)


# STORED LOGS
def test_stored_logs_agree():
    for check in offline_checks(offline_runs()):
        assert check.passed, check


def test_characteriser_log_with_edges_swapped_fails():
    text = read_case("charcheck_char_clean.txt")
    for first, second in ((0, 1), (2, 3), (4, 5)):
        text = swap_lines(text, first, second)
    failed = [check for check in offline_checks(offline_runs(char_log=text)) if not check.passed]
    assert len(failed) == 6


@pytest.mark.parametrize("case, words", [
    ("charcheck_missing_measure.txt", "the measure af reads ''"),
    ("charcheck_garbled.txt", "garbled line"),
    ("charcheck_aborted.txt", "stopped early"),
])
def test_broken_log_names_cell_and_corner(case, words):
    with pytest.raises(charcheck.CheckError) as error:
        offline_runs(log=read_case(case))
    message = str(error.value)
    assert words in message
    assert HIGH in message
    assert "sky130_fd_sc_hd__maj3_1" in message or "egmull__inv_1" in message


def test_log_without_a_record_fails():
    text = "\n".join(line for line in read_case("charcheck_clean.txt").splitlines()
                     if not line.startswith("charcheck delay"))
    with pytest.raises(charcheck.CheckError, match=f"sky130_fd_sc_hd__maj3_1 at {HIGH} .*no result"):
        offline_runs(log=text)


def test_log_cut_short_fails():
    text = read_case("charcheck_clean.txt").replace("done\n", "")
    with pytest.raises(charcheck.CheckError, match=f"{HIGH}: the log ends before"):
        offline_runs(log=text)


def test_characteriser_log_without_a_leakage_state_names_cell_and_corner():
    text = "\n".join(line for line in read_case("charcheck_char_clean.txt").splitlines()
                     if not line.startswith("leakage 1 "))
    with pytest.raises(char.CharError, match=f"{HIGH} leakage 1 .*egmull__inv_1.*no result"):
        offline_runs(char_log=text)


def test_output_left_short_of_its_rail_fails():
    runs = offline_runs(log=read_case("charcheck_clean.txt").replace(" yr=1.8\n", " yr=1.79\n"))
    with pytest.raises(charcheck.CheckError, match=f"egmull__inv_1 at {HIGH}: .*not settled"):
        charcheck.energy_check(runs, HIGH, charcheck.OWN_INV, "rise")


def test_fed_back_output_that_did_not_switch_fails():
    runs = offline_runs(log=read_case("charcheck_clean.txt").replace(" x1=1.8 ", " x1=0.2 "))
    with pytest.raises(charcheck.CheckError, match=f"sky130_fd_sc_hd__maj3_1 at {HIGH}: X is 0.2 V after A"):
        charcheck.delay_check(runs, "rise")


def test_missing_simulator_names_cells_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(charcheck, "RUN_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(charcheck.CheckError, match=f"egmull__inv_1, sky130_fd_sc_hd__maj3_1 at {HIGH}: cannot run"):
        charcheck.independent_run(HIGH, ROOT)


# BARE DEVICES
def test_bare_devices_carry_the_extracted_junctions():
    text = charcheck.independent_deck(charcheck.LOW, ROOT).text
    pfet = re.search(r"^X\S+ .*sky130_fd_pr__pfet_01v8_hvt .*$", text, re.MULTILINE).group(0)
    assert "ad=0.26" in pfet and "pd=2.52" in pfet
    assert re.search(r"^\.options gmin=1e-15$", text.split(".control")[0], re.MULTILINE)


def test_extraction_unlike_the_schematic_fails(tmp_path):
    cell = charcheck.OWN_INV
    os.makedirs(tmp_path / "build" / "extracted")
    os.makedirs(tmp_path / "cells" / cell)
    shutil.copy(charcheck.netlist(ROOT, cell), tmp_path / "build" / "extracted")
    schematic = open(os.path.join(ROOT, "cells", cell, f"{cell}.cdl")).read()
    (tmp_path / "cells" / cell / f"{cell}.cdl").write_text(schematic.replace("W=0.6", "W=0.65"))
    with pytest.raises(charcheck.CheckError, match=f"{cell}: the extracted devices"):
        charcheck.extracted_devices(str(tmp_path), cell)


# SIMULATIONS
@pytest.fixture(scope="module")
def runs():
    return charcheck.run_all(ROOT, jobs=2)


@pytest.fixture(scope="module")
def checks(runs):
    return charcheck.checks(runs)


def kind(checks, word):
    return [check for check in checks if f" {word} " in check.description]


def test_every_figure_agrees(checks):
    assert len(kind(checks, "leakage")) == 4
    assert len(kind(checks, "energy")) == 6
    assert len(kind(checks, "delay")) == 2
    assert len(kind(checks, "slew")) == 2
    failed = [check for check in checks if not check.passed]
    assert not failed, "\n".join(charcheck.table(failed))


def test_leakage_doubled_halved_or_states_swapped_fails(checks):
    leakage = kind(checks, "leakage")
    for check in leakage:
        assert not charcheck.agrees(2 * check.characteriser, check.independent, check.tolerance)
        assert not charcheck.agrees(check.characteriser / 2, check.independent, check.tolerance)
    for low, high in zip(leakage[0::2], leakage[1::2]):
        assert "input low" in low.description and "input high" in high.description
        assert not charcheck.agrees(low.characteriser, high.independent, high.tolerance)
        assert not charcheck.agrees(high.characteriser, low.independent, low.tolerance)


def test_energy_doubled_negated_or_edges_swapped_fails(checks):
    energy = kind(checks, "energy")
    for check in energy:
        assert not charcheck.agrees(2 * check.characteriser, check.independent, check.tolerance)
        assert not charcheck.agrees(-check.characteriser, check.independent, check.tolerance)
    for rise, fall in zip(energy[0::2], energy[1::2]):
        assert "rising" in rise.description and "falling" in fall.description
        assert not charcheck.agrees(rise.characteriser, fall.independent, fall.tolerance)
        assert not charcheck.agrees(fall.characteriser, rise.independent, rise.tolerance)


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_timing_doubled_or_edges_swapped_fails(checks, figure):
    rise, fall = kind(checks, figure)
    for check in (rise, fall):
        assert not charcheck.agrees(2 * check.characteriser, check.independent, check.tolerance)
    assert not charcheck.agrees(rise.characteriser, fall.independent, fall.tolerance)
    assert not charcheck.agrees(fall.characteriser, rise.independent, rise.tolerance)


def test_gmin_figures_are_recorded_at_both_corners(runs):
    figures = charcheck.gmin_figures(runs)
    assert {(figure.corner, figure.cell, figure.level) for figure in figures} == {
        (corner, cell, level) for corner in (charcheck.LOW, charcheck.COLD)
        for cell in (charcheck.OWN_INV, charcheck.KIT_INV) for level in (0, 1)}
    for figure in figures:
        assert 0 < figure.device < figure.stated < figure.default
