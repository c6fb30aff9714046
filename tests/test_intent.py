import dataclasses
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from egmull import intent
from egmull.intent import IntentError

LIMITS = os.path.join(ROOT, intent.LIMITS)
DECK = os.path.join(ROOT, intent.DECK)
LOCKED = {"inv_1_tphl_1v8", "c2_1_keeper_vmin", "c2_1_keeper_vmin_mismatch", "c2_1_hold"}


def intents():
    return intent.read_all(ROOT)


def specs():
    return [spec for one in intents() for spec in one.specs]


def case(name):
    return os.path.join(CASES, name)


def deck_text():
    with open(DECK) as f:
        return f.read()


def control(text):
    return re.search(r"^\.control\b(.*?)^\.endc\b", text, re.MULTILINE | re.DOTALL).group(1)


# LOCKED ROWS

def test_every_intent_agrees_with_its_locked_row():
    rows, corners = intent.read_rows(LIMITS)
    for spec in specs():
        if spec.own:
            assert spec.name not in rows, spec.name
            continue
        assert spec.name in rows, f"{spec.path}: {spec.name} has no locked row"
        assert intent.disagreements(spec, rows[spec.name], corners) == [], spec.name
    intent.check_rows(intents(), LIMITS)


def test_the_locked_rows_of_inv_1_and_c2_1_have_intents():
    assert LOCKED <= {spec.name for spec in specs()}


def test_figures_of_the_locked_rows():
    rows, _ = intent.read_rows(LIMITS)
    for spec in specs():
        if spec.own:
            continue
        assert rows[spec.name]["figure"] == f"{spec.testbench}.{spec.measure}"
    by_name = {spec.name: spec for spec in specs()}
    assert by_name["inv_1_tphl_1v8"].testbench == "intents"
    assert by_name["inv_1_tphl_1v8"].corners == ["tt_025C_1v80"]
    assert by_name["c2_1_keeper_vmin_mismatch"].samples == 30


def test_limit_just_past_the_locked_row_is_caught():
    with pytest.raises(IntentError, match=r"intent_limit_off.yaml: spec inv_1_tphl_1v8: max 101 against 100"):
        intent.check_rows([intent.load(case("intent_limit_off.yaml"))], LIMITS)


@pytest.mark.parametrize("change, found", [
    ({"max": 100.001}, "max 100.001 against 100"),
    ({"unit": "ns"}, "unit ns against ps"),
    ({"measure": "inv_1_tplh_ps"}, "figure intents.inv_1_tplh_ps against intents.inv_1_tphl_ps"),
    ({"corners": ["tt_025C_1v80", "tt_025C_0v50"]}, "corners"),
    ({"corners": None}, "corners"),
    ({"samples": 30}, "samples 30 against None"),
    ({"min": 0}, "min 0 against None"),
])
def test_each_difference_from_the_locked_row_is_named(change, found):
    rows, corners = intent.read_rows(LIMITS)
    spec = next(spec for spec in specs() if spec.name == "inv_1_tphl_1v8")
    differences = intent.disagreements(dataclasses.replace(spec, **change), rows[spec.name], corners)
    assert len(differences) == 1 and found in differences[0]


def test_mismatch_row_without_its_samples_is_caught():
    rows, corners = intent.read_rows(LIMITS)
    spec = next(spec for spec in specs() if spec.name == "c2_1_keeper_vmin_mismatch")
    assert intent.disagreements(dataclasses.replace(spec, samples=None), rows[spec.name], corners) == [
        "samples None against 30"]


def test_unknown_corner_is_caught():
    one = intent.load(case("intent_limit_off.yaml"))
    one.specs[0] = dataclasses.replace(one.specs[0], max=100, corners=["tt_027C_1v80"])
    with pytest.raises(IntentError, match=r"spec inv_1_tphl_1v8: no corner tt_027C_1v80"):
        intent.check_rows([one], LIMITS)


# OWN ROWS

def own_spec(**change):
    spec = next(spec for spec in specs() if spec.name == "inv_2_tphl_0v5")
    return dataclasses.replace(spec, **change)


def test_new_cells_state_own_rows_at_both_tt_corners():
    own = {spec.name: spec for spec in specs() if spec.own}
    for cell in ("inv_2", "buf_2"):
        for edge in ("tphl", "tplh"):
            assert own[f"{cell}_{edge}_0v5"].corners == ["tt_025C_0v50"]
            assert own[f"{cell}_{edge}_1v8"].corners == ["tt_025C_1v80"]
    assert own["tie_1_powerup_0v5"].corners == ["tt_025C_0v50"]
    assert own["tie_1_powerup_1v8"].corners == ["tt_025C_1v80"]


def test_own_row_may_not_take_a_locked_name():
    one = next(one for one in intents() if one.cell == "egmull__inv_2")
    one.specs = [own_spec(name="inv_1_tphl_1v8")]
    with pytest.raises(IntentError, match=r"spec inv_1_tphl_1v8: an own row may not take the name of a locked row"):
        intent.check_rows([one], LIMITS)


def test_own_row_that_leaves_corners_out_needs_a_reason():
    one = next(one for one in intents() if one.cell == "egmull__inv_2")
    one.specs = [own_spec(reason=None)]
    with pytest.raises(IntentError, match=r"spec inv_2_tphl_0v5: an own row that leaves corners out needs a reason"):
        intent.check_rows([one], LIMITS)
    one.specs = [own_spec(reason=None, corners=None)]
    intent.check_rows([one], LIMITS)


def test_spec_without_own_needs_a_locked_row():
    one = next(one for one in intents() if one.cell == "egmull__inv_2")
    one.specs = [own_spec(own=False, reason=None)]
    with pytest.raises(IntentError, match=r"spec inv_2_tphl_0v5: no row of that name"):
        intent.check_rows([one], LIMITS)


@pytest.mark.parametrize("change, problem", [
    ("    own: true\n", "    own: yes please\n"),
    ("    own: true\n", "    own: false\n"),
])
def test_own_field_is_read_strictly(tmp_path, change, problem):
    with open(os.path.join(ROOT, "cells", "egmull__inv_2", "egmull__inv_2.intent.yaml")) as f:
        text = f.read().replace(change, problem, 1)
    path = tmp_path / "intent_own.yaml"
    path.write_text(text)
    wanted = "own must be true or false" if "please" in problem else "reason is only read for an own row"
    with pytest.raises(IntentError, match=wanted):
        intent.load(str(path))


def test_committed_rows_are_what_egmull_intent_writes(tmp_path):
    output = tmp_path / "rows.toml"
    done = subprocess.run([sys.executable, "-m", "egmull", "intent", "-o", str(tmp_path / "intents.sp"),
                           "-r", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    with open(os.path.join(ROOT, intent.ROWS)) as f:
        committed = f.read()
    assert output.read_text() == committed
    assert committed.startswith("# egmull's own rows, generated by `egmull intent`")
    rows = tomllib.loads(committed)["spec"]
    assert {row["name"] for row in rows} == {spec.name for spec in specs() if spec.own}
    by_name = {row["name"]: row for row in rows}
    assert by_name["inv_2_tphl_0v5"]["figure"] == "intents.inv_2_tphl_ns"
    assert by_name["inv_2_tphl_0v5"]["max"] == 60
    assert by_name["tie_1_level"].get("corners") is None


def test_one_meas_printed_in_two_units_runs_once():
    text = deck_text()
    runs = re.findall(r"^meas tran inv_2_tphl .* >> measure.txt$", control(text), re.MULTILINE)
    assert len(runs) == 1
    assert 'echo "inv_2_tphl_ns = ' in text and 'echo "inv_2_tphl_ps = ' in text


# BROKEN FILES

@pytest.mark.parametrize("name, problem", [
    ("intent_missing_measure.yaml", r"intent_missing_measure.yaml: spec inv_1_tphl_1v8: no measure$"),
    ("intent_unknown_field.yaml", r"intent_unknown_field.yaml: spec inv_1_tphl_1v8: unknown field load$"),
])
def test_broken_file_names_file_and_spec(name, problem):
    with pytest.raises(IntentError, match=problem):
        intent.load(case(name))


def test_garbled_file_names_file_line_and_spec():
    with open(case("intent_garbled.yaml")) as f:
        line = next(number for number, text in enumerate(f, 1) if "margin: in" in text)
    with pytest.raises(IntentError, match=rf"intent_garbled.yaml:{line}: spec c2_1_keeper_vmin_mismatch: garbled YAML"):
        intent.load(case("intent_garbled.yaml"))


def test_missing_file_is_named():
    with pytest.raises(IntentError, match=r"intent_nothere.yaml: cannot read"):
        intent.load(case("intent_nothere.yaml"))


def test_repeated_field_is_caught(tmp_path):
    with open(case("intent_limit_off.yaml")) as f:
        text = f.read().replace("    unit: ps\n", "    unit: ps\n    max: 100\n")
    path = tmp_path / "intent_repeated.yaml"
    path.write_text(text)
    with pytest.raises(IntentError, match=r"spec inv_1_tphl_1v8: garbled YAML: field max given twice"):
        intent.load(str(path))


def test_meas_on_another_bench_is_refused(tmp_path):
    with open(os.path.join(ROOT, "cells", "egmull__c2_1", "egmull__c2_1.intent.yaml")) as f:
        text = f.read().replace("    testbench: hold_c2_1\n",
                                "    testbench: hold_c2_1\n    meas: \".meas tran x trig v(a) val=0.25 rise=1 "
                                "targ v(y) val=0.25 rise=1\"\n")
    path = tmp_path / "intent_meas_elsewhere.yaml"
    path.write_text(text)
    with pytest.raises(IntentError, match=r"spec c2_1_hold: meas is only read for the intents bench"):
        intent.load(str(path))


def test_meas_name_must_give_the_measure():
    one = next(one for one in intents() if one.cell == "egmull__inv_1")
    one.specs[0] = dataclasses.replace(one.specs[0], meas=one.specs[0].meas.replace("inv_1_tphl ", "tphl "))
    with pytest.raises(IntentError, match=r"spec inv_1_tphl_1v8: measure inv_1_tphl_ps must be the .meas name tphl"):
        intent.deck([one])


# GENERATED DECK

def test_committed_deck_is_what_egmull_intent_writes(tmp_path):
    outputs = []
    for run in (1, 2):
        output = tmp_path / f"intents{run}.sp"
        done = subprocess.run([sys.executable, "-m", "egmull", "intent", "-o", str(output)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        outputs.append(output.read_text())
    assert outputs[0] == outputs[1]
    assert outputs[0] == deck_text()
    assert intent.deck(intents()) == deck_text()


def test_egmull_intent_refuses_a_disagreeing_intent(tmp_path, monkeypatch):
    monkeypatch.setattr(intent, "read_all", lambda root: [intent.load(case("intent_limit_off.yaml"))])
    monkeypatch.chdir(ROOT)
    assert intent.main(["-o", str(tmp_path / "intents.sp")]) == 1
    assert not (tmp_path / "intents.sp").exists()


def test_deck_says_it_is_generated():
    head = deck_text().splitlines()[:2]
    assert head[0].startswith("* ") and "generated by `egmull intent`" in head[0]
    assert "cells/*/*.intent.yaml" in head[0]
    assert "do not edit" in head[1]


def test_deck_prints_every_intents_measure_exactly_once():
    text = deck_text()
    wanted = {spec.measure for spec in specs() if spec.testbench == "intents"}
    assert wanted
    printed = re.findall(r'^\s*echo\s+"(\w+)\s*=', text, re.MULTILINE)
    assert sorted(printed) == sorted(wanted)
    for figure in wanted:
        assert printed.count(figure) == 1, figure

    # ngspice prints every .meas and every control meas without a redirection
    assert not re.search(r"^\.meas", text, re.MULTILINE | re.IGNORECASE)
    for line in control(text).splitlines():
        if re.match(r"\s*meas\b", line):
            assert re.search(r">>\s*\S+$", line), line
        assert not re.match(r"\s*print\b", line), line


def test_deck_places_inv_1_in_the_shape():
    text = deck_text()
    assert re.search(r"^Xinv_1 inv_1_a inv_1_y vpwr 0 vpwr 0 egmull__inv_1$", text, re.MULTILINE)
    assert re.search(r"^VPWR vpwr 0 \{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^Vinv_1_a inv_1_a 0 PULSE\(0 \{vdd\} \{tstart\} \{tedge\} \{tedge\} ", text, re.MULTILINE)
    assert re.search(r"^\.param tedge=100p$", text, re.MULTILINE)
    assert re.search(r"^Cinv_1_y inv_1_y 0 20f$", text, re.MULTILINE)
    assert re.search(r"^\.csparam level1=\{vdd/2\}$", text, re.MULTILINE)
    trans = re.findall(r"^\s*tran\s+(.*)$", control(text), re.MULTILINE)
    assert len(trans) == 2
    for words in trans:
        assert len(words.split()) == 4, words


def test_only_intents_bench_specs_reach_the_deck():
    text = deck_text()
    assert "egmull__c2_1" not in text
    for spec in specs():
        if spec.testbench != "intents":
            assert spec.measure not in text
