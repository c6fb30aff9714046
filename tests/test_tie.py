import dataclasses
import os

import pytest

from conftest import CASES, ROOT
from egmull import char, logic

TT = char.Corner("tt_025C_0v50", "tt", 0.5, 25.0)
SMALL = dict(steps=(1.0,), loads_ff=(20.0,))
TIE = "egmull__tie_1"


def subjects():
    inv = char.Subject("egmull__inv_1", "unused.spice", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
                       logic.logic("egmull__inv_1"), tag="c0")
    tie = char.Subject(TIE, "unused.spice", ("HI", "LO", "VPWR", "VGND", "VPB", "VNB"), logic.logic(TIE), tag="c1")
    return [inv, tie]


def clean_log():
    return open(os.path.join(CASES, "char_tie_clean.txt")).read()


# LOGIC
def test_tie_has_two_constant_outputs_one_state_and_no_arc():
    tie = logic.logic(TIE)
    assert tie.outputs == ("HI", "LO") and tie.inputs == ()
    assert list(logic.stable_states(tie)) == [({}, None)]
    assert logic.arcs(tie) == [] and logic.timing_groups(tie) == []
    with pytest.raises(logic.LogicError, match="outputs are constants"):
        logic.output(tie, {})


@pytest.mark.parametrize("fields, words", [
    (dict(inputs=("A",), constants=(("HI", 1),)), "constant outputs has no inputs"),
    (dict(inputs=(), output="Y", function="1", constants=(("HI", 1),)), "constant outputs has no inputs"),
    (dict(inputs=(), constants=(("HI", 2),)), "constant output HI has level 2"),
    (dict(inputs=(), output="Y", function="1"), "needs an output and at least one input"),
    (dict(inputs=("A",)), "needs an output and at least one input")],
    ids=["input", "switching_output", "level", "no_input", "no_output"])
def test_logic_that_mixes_or_lacks_outputs_fails(fields, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.Logic(**fields)


# DECK
def test_tie_deck_runs_one_operating_point_with_nothing_on_its_outputs(tmp_path):
    netlist = tmp_path / "unused.spice"
    netlist.write_text("* no netlist is simulated here\n")
    inv, tie = (dataclasses.replace(subject, netlist=str(netlist)) for subject in subjects())
    leakages = [(tie, vector, state) for vector, state in logic.stable_states(tie.logic)]
    text = char.deck([tie], TT, char.points(tie, TT, **SMALL), leakages, "pdk")
    assert text.count("\nop\n") == 1 and "\ntran " not in text
    assert "Xc1 c1_hi c1_lo c1_vdd 0 c1_vdd 0 egmull__tie_1" in text
    assert "Cc1_load" not in text and ".nodeset" not in text and "alterparam" not in text
    assert 'echo "leakage 0 i=$&il v_hi=$&vo0 v_lo=$&vo1"' in text
    assert ".save v(c1_hi) v(c1_lo) i(Vc1_vdd)" in text
    shared = char.deck([inv, tie], TT, char.points(inv, TT, **SMALL), leakages, "pdk")
    assert "Cc0_load c0_y 0 {c0_cl}" in shared and ".nodeset v(c0_y)={c0_q*vdd}" in shared


# LOG
def test_tie_leakage_is_read_beside_another_cell():
    data = char.characterise(subjects(), TT, "unused", log_text=clean_log(), **SMALL)
    tie = data["cells"][TIE]
    assert tie["arcs"] == [] and tie["capacitance"] == {}
    assert len(tie["leakage"]) == 1
    assert tie["leakage"][0]["vector"] == {} and tie["leakage"][0]["state"] is None
    assert tie["leakage"][0]["power"] == pytest.approx(5.6e-18 * 0.5)
    assert [item["state"] for item in data["cells"]["egmull__inv_1"]["leakage"]] == [1, 0]


@pytest.mark.parametrize("old, new, pin, volts", [("v_hi=0.5", "v_hi=0.24", "HI", "0.24"),
                                                  ("v_lo=-1.9E-14", "v_lo=0.26", "LO", "0.26")])
def test_tie_output_past_half_the_supply_fails_naming_it(old, new, pin, volts):
    text = clean_log().replace(old, new)
    with pytest.raises(char.CharError, match=rf"^tt_025C_0v50 leakage 2 \({TIE} {{}} state None\): "
                                             rf"{pin} settled at {volts} V$"):
        char.characterise(subjects(), TT, "unused", log_text=text, **SMALL)


@pytest.mark.parametrize("old, new, words", [
    ("v_hi=0.5 v_lo=-1.9E-14", "v=0.5", "garbled line"),
    ("v_hi=0.5 v_lo=-1.9E-14", "v_lo=-1.9E-14 v_hi=0.5", "garbled line"),
    ("v_lo=-1.9E-14", "v_lo=", "the measure v_lo is missing"),
    ("i=-5.6E-18", "i=nan", "the measure i reads 'nan'")],
    ids=["one_output", "outputs_swapped", "missing", "not_a_number"])
def test_broken_tie_leakage_line_fails(old, new, words):
    text = clean_log().replace(old, new)
    with pytest.raises(char.CharError, match=f"tt_025C_0v50 leakage 2 .*{TIE}.*{words}"):
        char.characterise(subjects(), TT, "unused", log_text=text, **SMALL)


def test_tie_without_its_leakage_line_fails():
    text = "\n".join(line for line in clean_log().splitlines() if not line.startswith("leakage 2"))
    with pytest.raises(char.CharError, match=f"leakage 2 \\({TIE} .*no result in the log"):
        char.characterise(subjects(), TT, "unused", log_text=text, **SMALL)


# NGSPICE
def test_tie_holds_its_levels_in_ngspice(tmp_path):
    netlist = os.path.join(ROOT, "build", "extracted", f"{TIE}.spice")
    assert os.path.exists(netlist), f"build/extracted/{TIE}.spice is built by make"
    subject = char.own_subject(TIE, netlist=netlist, schematic=os.path.join(ROOT, "cells", TIE, f"{TIE}.cdl"))
    data = char.characterise([subject], TT, str(tmp_path / "tie"), root=os.environ["PDK_ROOT"], **SMALL)
    assert len(data["cells"][TIE]["leakage"]) == 1
    log = (tmp_path / "tie" / "char.log").read_text()
    fields = char.parse_fields(next(line for line in log.splitlines() if line.startswith("leakage 0")),
                               char.leakage_fields(subject.logic), "tie")
    assert fields["v_hi"] == pytest.approx(TT.vdd, abs=0.01 * TT.vdd)
    assert fields["v_lo"] == pytest.approx(0.0, abs=0.01 * TT.vdd)


# LIBERTY LEAKAGE AGAINST THE HAND FIGURE
# With its outputs open every node of tie_1 sits at a rail, so no channel and
# no junction has a voltage across it and the hand figure is zero.  The
# characteriser reads a few 1e-18 W of either sign, the solver's rounding;
# 0.1 fW is under inv_1's least leakage at any corner, so a real path is caught.
ZERO_BOUND_NW = 1e-7


def tie_leakage(text):
    from egmull import liberty
    cells = liberty.parse(text).find("cell", TIE)
    assert len(cells) == 1, f"{TIE} is not in the library once"
    return float(cells[0].attributes["cell_leakage_power"])


@pytest.mark.parametrize("corner", ["tt_025C_0v50", "ss_n40C_0v50", "tt_025C_1v80", "sf_n40C_0v50",
                                    "fs_125C_0v50"])
def test_tie_liberty_leakage_is_zero_within_resolution(corner):
    with open(os.path.join(ROOT, "lib", f"egmull__{corner}.lib")) as f:
        assert abs(tie_leakage(f.read())) < ZERO_BOUND_NW


def test_tie_leakage_bound_is_under_every_inv_1_state():
    from egmull import liberty
    for corner in ("tt_025C_0v50", "ss_n40C_0v50", "tt_025C_1v80", "sf_n40C_0v50", "fs_125C_0v50"):
        with open(os.path.join(ROOT, "lib", f"egmull__{corner}.lib")) as f:
            inv = liberty.parse(f.read()).one("cell", "egmull__inv_1")
        for group in inv.find("leakage_power"):
            assert float(group.attributes["value"]) > ZERO_BOUND_NW, corner


@pytest.mark.parametrize("value, fails", [("2.7e-09", False), ("-2.3e-08", False), ("1.1e-07", True),
                                          ("-1.1e-07", True)])
def test_tie_leakage_just_past_the_bound(value, fails):
    text = ('library (x) { cell (egmull__tie_1) { cell_leakage_power : ' + value + '; } }')
    assert (abs(tie_leakage(text)) >= ZERO_BOUND_NW) == fails


def test_tie_leakage_missing_fails():
    with pytest.raises(KeyError):
        tie_leakage("library (x) { cell (egmull__tie_1) { area : 7.5; } }")
