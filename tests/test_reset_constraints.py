import os

import pytest

from conftest import CASES
from egmull import char, liberty, logic
from egmull.char import CharError

TT = char.Corner("tt_025C_0v50", "tt", 0.5, 25.0)
CLEAN = os.path.join(CASES, "constraints_clean.txt")


def reset_subject():
    return char.Subject("egmull__c2r_1", "unused.spice", ("A", "B", "R", "Y", "VPWR", "VGND", "VPB", "VNB"),
                        logic.logic("egmull__c2r_1"), tag="c0")


HEAVY = 50e-15
INDEX = char.constraint_index(TT)
RELEASES = {(load, transition): delay * (1 + k) for load, delay in ((1e-15, 300e-9), (HEAVY, 480e-9))
            for k, transition in enumerate(INDEX)}
PULSES = tuple(range(36, 48))


def numbered():
    found = char.searches(reset_subject(), TT, HEAVY, RELEASES)
    for index, search in enumerate(found):
        search.index = index
    return found


def clean_text():
    return open(CLEAN).read()


def search_line(text, index):
    return next(line for line in text.splitlines() if line.startswith(f"search {index} "))


# SEARCHES
def test_index_runs_from_the_bottom_of_the_falling_index_through_its_middle_to_its_top():
    falling = TT.transitions("fall")
    assert INDEX == (falling[0], falling[2], falling[-1])
    assert INDEX == pytest.approx((24e-9, 120e-9, 600e-9))


FS = char.Corner("fs_125C_0v50", "fs", 0.5, 125.0)


def test_fs_takes_every_point_of_the_falling_index_for_recovery_and_removal_and_three_for_the_pulse():
    falling = FS.transitions("fall")
    assert len(falling) == 7
    assert char.constraint_index(FS) == falling
    assert char.pulse_index(FS) == (falling[0], falling[3], falling[6])
    assert char.pulse_index(TT) == INDEX
    releases = {(load, transition): 1e-8 for load in (1e-15, HEAVY) for transition in char.pulse_index(FS)}
    found = char.searches(reset_subject(), FS, HEAVY, releases)
    assert [search.kind for search in found].count("recovery") == 2 * 49
    assert [search.kind for search in found].count("removal") == 2 * 49
    pulses = [search for search in found if search.kind == "pulse"]
    assert sorted({search.clear_transition for search in pulses}) == list(char.pulse_index(FS))
    assert {search.grid for search in pulses} == {(k, 0) for k in range(3)}


def test_every_release_and_pulse_is_searched():
    found = numbered()
    kinds = [(search.kind, search.related, tuple(sorted(search.side.items())), search.grid) for search in found]
    assert len(found) == 48
    assert kinds.count(("recovery", "A", (("B", 1),), (0, 2))) == 1
    assert kinds.count(("removal", "B", (("A", 1),), (2, 1))) == 1
    pulses = [(search.side, search.clear_transition, search.load) for search in found if search.kind == "pulse"]
    assert pulses == [(side, transition, load) for side in ({"A": 0, "B": 1}, {"A": 1, "B": 0})
                      for transition in INDEX for load in (1e-15, HEAVY)]
    assert all(search.related_transition == search.clear_transition for search in found if search.kind == "pulse")
    assert [search.index for search in found if search.kind == "pulse"] == list(PULSES)


def test_recovery_takes_the_heavy_load_removal_the_lightest_and_the_pulse_both():
    loads = {}
    for search in numbered():
        loads.setdefault(search.kind, set()).add(search.load)
    assert loads == {"recovery": {HEAVY}, "pulse": {char.LIGHTEST_LOAD, HEAVY}, "removal": {char.LIGHTEST_LOAD}}


def test_heavy_load_under_the_lightest_fails():
    with pytest.raises(CharError, match="lies under the lightest load"):
        char.searches(reset_subject(), TT, 0.5e-15, RELEASES)


def test_pulse_without_its_release_delay_fails():
    releases = dict(RELEASES)
    del releases[HEAVY, INDEX[-1]]
    with pytest.raises(CharError, match="no release delay at 5e-14 F and 6e-07 s"):
        char.searches(reset_subject(), TT, HEAVY, releases)


def max_transitions(top):
    return {("egmull__c2r_1", pin): top for pin in ("A", "B", "R")}


def test_index_that_stops_short_of_max_transition_fails():
    char.check_index_top(reset_subject(), TT, max_transitions(600e-9))
    char.check_index_top(reset_subject(), FS, max_transitions(700e-9))
    with pytest.raises(CharError, match="is not the top of the constraint index, 7e-07 s"):
        char.check_index_top(reset_subject(), FS, max_transitions(701e-9))
    with pytest.raises(CharError, match="pin A's max_transition 7.5e-07 s is not the top"):
        char.check_index_top(reset_subject(), TT, max_transitions(750e-9))
    with pytest.raises(CharError, match="is not the top"):
        char.check_index_top(reset_subject(), TT, max_transitions(599e-9))


def test_constraint_deck_takes_gears_method(tmp_path):
    netlist = tmp_path / "egmull__c2r_1.spice"
    netlist.write_text(".subckt egmull__c2r_1 A B R Y VPWR VGND VPB VNB\n.ends\n")
    subject = reset_subject()
    subject.netlist = str(netlist)
    text = char.constraint_deck(subject, TT, numbered()[:1], "/unused")
    assert text.splitlines().count(".options method=gear") == 1


def test_each_search_sets_its_load_and_the_pulse_waits_for_the_release():
    found = numbered()
    removal = next(search for search in found if search.kind == "removal")
    assert "alterparam c0_load=1e-15" in char.search_lines(removal, TT)
    for search, release in ((found[36], "3e-07"), (found[37], "4.8e-07"), (found[39], "9.6e-07")):
        lines = char.search_lines(search, TT)
        assert f"alterparam c0_load={char.number(search.load)}" in lines
        assert f"let wait = abs(d0) + {release} + rc" in lines
        assert f"let stop = tc + w + {char.PULSE_WAIT}*wait" in lines
    harness = "\n".join(char.constraint_harness(reset_subject()))
    assert "Cc0_load c0_y 0 {c0_load}" in harness


def test_tmax_is_a_fifth_of_the_faster_edge_and_a_twentieth_of_the_delay():
    lines = char.search_lines(numbered()[0], TT)
    assert "let tm = (rc + rr - abs(rc - rr))/2" in lines
    assert "let tm = (4*tm + de - abs(4*tm - de))/2/20" in lines


def test_removal_stands_within_a_tenth_of_the_swing_and_a_pulse_clears_under_half():
    found = numbered()
    removal = "\n".join(char.search_lines(next(search for search in found if search.kind == "removal"), TT))
    pulse = "\n".join(char.search_lines(found[36], TT))
    assert "let okq = peak lt 0.05" in removal
    assert "(peak lt 0.25) and (yend lt 0.05)" in pulse


def release_data(delay):
    arc = {"pin": "R", "pin_edge": "fall", "output_edge": "rise", "transitions": [24e-9, 600e-9], "delay": delay}
    other = dict(arc, pin_edge="rise", output_edge="fall", delay=[[1.0, 1.0], [1.0, 1.0]])
    return {"loads": [1e-15, 50e-15], "cells": {"egmull__c2r_1": {"arcs": [other, arc]}}}


def test_release_delay_reads_the_clear_pins_falling_table_at_the_load_and_transition():
    data = release_data([[100e-9, 400e-9], [200e-9, 800e-9]])
    assert char.release_delay(data, reset_subject(), TT, 50e-15, 24e-9) == pytest.approx(400e-9)
    assert char.release_delay(data, reset_subject(), TT, 25.5e-15, 24e-9) == pytest.approx(250e-9)
    assert char.release_delay(data, reset_subject(), TT, 1e-15, 600e-9) == pytest.approx(200e-9)
    assert char.release_delay(data, reset_subject(), TT, 50e-15, 312e-9) == pytest.approx(600e-9)


def test_release_delay_without_its_table_or_outside_it_fails():
    data = release_data([[100e-9, 400e-9], [200e-9, 800e-9]])
    data["cells"]["egmull__c2r_1"]["arcs"].pop()
    with pytest.raises(CharError, match="0 tables of R falling"):
        char.release_delay(data, reset_subject(), TT, 50e-15, 24e-9)
    with pytest.raises(CharError, match="lies outside"):
        char.release_delay(release_data([[1e-9, 1e-9], [1e-9, 1e-9]]), reset_subject(), TT, 60e-15, 24e-9)
    with pytest.raises(CharError, match="lies outside"):
        char.release_delay(release_data([[1e-9, 1e-9], [1e-9, 1e-9]]), reset_subject(), TT, 1e-15, 601e-9)


def test_held_vectors_are_those_with_the_inputs_apart():
    assert char.held_vectors(logic.logic("egmull__c2r_1")) == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]


def test_cell_without_a_clear_pin_has_no_search():
    subject = char.Subject("egmull__c2_1", "unused.spice", ("A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"),
                           logic.logic("egmull__c2_1"), tag="c0")
    assert char.searches(subject, TT, HEAVY, {}) == []


def test_deck_echoes_one_line_a_search():
    lines = []
    for search in numbered():
        lines += char.search_lines(search, TT)
    echoes = [line for line in lines if line.startswith('echo "search ')]
    assert len(echoes) == 48 and echoes[0].startswith('echo "search 0 lo=')


# LOG READING
def test_clean_log_gives_every_bracket():
    searches = numbered()
    found = char.read_searches(clean_text(), TT.name, searches)
    assert len(found) == 48
    for index, values in found.items():
        if values["fails"] == 1:
            assert values["hi"] > values["lo"]
        else:
            assert searches[index].kind == "pulse" and values["hi"] == values["lo"]
    assert any(values["fails"] != 1 for values in found.values())


@pytest.mark.parametrize("old, new, words", [
    ("works=1", "works=0", "does not work even at"),
    ("fails=1", "fails=0", "still works at"),
    ("lo=", "lo:", "garbled line"),
    ("hi=", "hi=x", "reads 'x"),
])
def test_broken_search_line_fails(old, new, words):
    text = clean_text()
    line = search_line(text, 3)
    with pytest.raises(CharError, match=words):
        char.read_searches(text.replace(line, line.replace(old, new, 1)), TT.name, numbered())


def test_missing_search_fails():
    text = clean_text()
    with pytest.raises(CharError, match="search 5 .*no result in the log"):
        char.read_searches(text.replace(search_line(text, 5) + "\n", ""), TT.name, numbered())


def test_search_that_never_switched_fails():
    text = clean_text()
    line = search_line(text, 2)
    broken = "search 2 lo=0 hi=0 d0=0 works=0 fails=0 tm=1e-09"
    with pytest.raises(CharError, match="never switched on the edge alone"):
        char.read_searches(text.replace(line, broken), TT.name, numbered())


def test_stopped_transient_fails():
    with pytest.raises(CharError, match="stopped early"):
        char.read_searches(clean_text() + "\ntran simulation(s) aborted\n", TT.name, numbered())


def test_log_cut_short_fails():
    with pytest.raises(CharError, match="ends before"):
        char.read_searches(clean_text().replace("\ndone", "\n"), TT.name, numbered())


def test_pulse_that_clears_at_the_shortest_width_gives_that_width():
    text = clean_text()
    line = search_line(text, 36)
    short = "search 36 lo=4.2e-08 hi=4.2e-08 d0=3.3e-08 works=1 fails=0 tm=1e-09"
    found = char.read_searches(text.replace(line, short), TT.name, numbered())
    assert found[36]["hi"] == pytest.approx(4.2e-08)


# TABLE VALUES
@pytest.mark.parametrize("high, value", [(2e-7, 2.2e-7), (-1e-7, -0.9e-7)])
def test_value_moves_the_working_end_away_from_the_boundary(high, value):
    assert char.constraint_value({"lo": high - 1e-9, "hi": high}) == pytest.approx(value)


@pytest.mark.parametrize("longest", PULSES)
def test_pulse_width_is_the_longest_over_held_states_and_loads_at_each_transition(longest):
    text = clean_text()
    searches = numbered()
    for index in PULSES:
        width = 3e-6 if index == longest else 1e-6 + (index % 4) * 1e-8 + searches[index].grid[0] * 1e-7
        text = text.replace(search_line(text, index),
                            f"search {index} lo={width * 0.99:g} hi={width:g} d0=3e-08 works=1 fails=1 tm=1e-09")
    found = char.read_searches(text, TT.name, searches)
    tables = char.constraint_tables(reset_subject(), TT, searches, found)
    k = searches[longest].grid[0]
    widths = [3e-6 if point == k else 1e-6 + 3e-8 + point * 1e-7 for point in range(3)]
    assert tables["pulse_width"]["index"] == list(INDEX)
    assert tables["pulse_width"]["values"] == pytest.approx([width * char.CONSTRAINT_MARGIN for width in widths])
    kinds = sorted((item["kind"], item["related"], item["when"]) for item in tables["constraints"])
    assert kinds == [("recovery", "A", "B"), ("recovery", "B", "A"), ("removal", "A", "B"), ("removal", "B", "A")]


# LIBERTY
def test_clear_pin_without_constraints_fails():
    with pytest.raises(liberty.LibertyError, match="no recovery, removal or pulse width"):
        liberty.clear_lines("egmull__c2r_1", {"arcs": []}, "R")


def test_clear_pin_lines_carry_both_kinds_and_the_pulse():
    found = char.read_searches(clean_text(), TT.name, numbered())
    tables = char.constraint_tables(reset_subject(), TT, numbered(), found)
    text = "\n".join(liberty.clear_lines("egmull__c2r_1", tables, "R"))
    assert text.count('timing_type : "recovery_falling";') == 2
    assert text.count('timing_type : "removal_falling";') == 2
    assert text.count('fall_constraint ("constraint_template")') == 4
    assert text.count('timing_type : "min_pulse_width";') == 1
    assert 'rise_constraint ("pulse_template")' in text
    assert text.count("index_1 (\"24, 120, 600\");") == 5


def unequal_tables(constraint_sizes, pulse_sizes):
    cells = {}
    for k, (size, widths) in enumerate(zip(constraint_sizes, pulse_sizes)):
        index = [1e-9 * (n + 1) for n in range(size)]
        cells[f"cell{k}"] = {"constraints": [{"related_index": index, "clear_index": index}],
                             "pulse_width": {"index": [1e-9 * (n + 1) for n in range(widths)]}}
    return {"corner": FS.name, "vdd": 0.5, "temp": 125.0, "loads": [1e-15, HEAVY],
            "transitions": {"rise": [1e-9], "fall": [1e-9]}, "cells": cells}


@pytest.mark.parametrize("sizes", [(7, 3), (3, 7)])
def test_constraint_tables_of_unequal_sizes_in_one_library_fail(sizes):
    with pytest.raises(liberty.LibertyError, match=r"the constraint tables have \[3, 7\] points"):
        liberty.library_text(unequal_tables(sizes, (3, 3)), "/unused")


@pytest.mark.parametrize("sizes", [(7, 3), (3, 7)])
def test_pulse_tables_of_unequal_sizes_in_one_library_fail(sizes):
    with pytest.raises(liberty.LibertyError, match=r"the pulse width tables have \[3, 7\] points"):
        liberty.library_text(unequal_tables((7, 7), sizes), "/unused")
