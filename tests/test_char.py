import os

import pytest

from conftest import CASES, ROOT
from egmull import char, logic

CLEAN = os.path.join(CASES, "char_clean.txt")
SMALL = dict(steps=(1.0,), loads_ff=(20.0,))
TT = char.Corner("tt_025C_0v50", "tt", 0.5, 25.0)
SF = char.Corner("sf_n40C_0v50", "sf", 0.5, -40.0)


def inv_subject():
    return char.Subject("egmull__inv_1", "unused.spice", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
                        logic.logic("egmull__inv_1"), tag="c0")


def read_case(name):
    return open(os.path.join(CASES, name)).read()


# LOG READING
def test_clean_log_gives_tables():
    data = char.characterise([inv_subject()], TT, "unused", log_text=read_case("char_clean.txt"), **SMALL)
    cell = data["cells"]["egmull__inv_1"]
    edges = {arc["output_edge"]: arc for arc in cell["arcs"]}
    assert edges["fall"]["delay"] == [[1.2e-07]]
    assert edges["rise"]["slew"] == [[7e-08]]
    assert {item["state"] for item in cell["leakage"]} == {0, 1}


@pytest.mark.parametrize("case, words", [
    ("char_missing_measure.txt", "the measure q is missing"),
    ("char_garbled.txt", "garbled line"),
    ("char_trailing.txt", "garbled line"),
])
def test_broken_log_names_cell_corner_and_point(case, words):
    with pytest.raises(char.CharError) as error:
        char.characterise([inv_subject()], TT, "unused", log_text=read_case(case), **SMALL)
    message = str(error.value)
    assert words in message
    assert "tt_025C_0v50 point" in message and "egmull__inv_1" in message


def test_log_without_a_point_fails():
    text = "\n".join(line for line in read_case("char_clean.txt").splitlines() if not line.startswith("point 1"))
    with pytest.raises(char.CharError, match="point 1 .*no result"):
        char.characterise([inv_subject()], TT, "unused", log_text=text, **SMALL)


def test_log_cut_short_fails():
    text = read_case("char_clean.txt").replace("done\n", "")
    with pytest.raises(char.CharError, match="ends before"):
        char.characterise([inv_subject()], TT, "unused", log_text=text, **SMALL)


def test_leakage_state_that_flipped_fails():
    text = read_case("char_clean.txt").replace("leakage 0 i=-3.1E-13 v=0.5", "leakage 0 i=-3.1E-13 v=0.2")
    with pytest.raises(char.CharError, match="leakage 0 .*settled at 0.2"):
        char.characterise([inv_subject()], TT, "unused", log_text=text, **SMALL)


# TMAX RULE
def test_tmax_just_inside_and_just_past_its_limit():
    point = char.points(inv_subject(), TT, **SMALL)[0]
    need = char.tmax_needed(point.transition, 1.2e-7, 6e-8)
    assert need == pytest.approx(6e-8 / 20)
    values = dict(d=1.2e-7, s=6e-8, tm=need * 0.999)
    char.check_point(point, values, TT.name)
    values["tm"] = need * 1.01
    with pytest.raises(char.CharError, match="TMAX"):
        char.check_point(point, values, TT.name)


def test_tmax_takes_the_smallest_of_the_three():
    assert char.tmax_needed(1e-9, 5e-9, 5e-9) == pytest.approx(1e-9 / 20)
    assert char.tmax_needed(5e-9, 1e-9, 5e-9) == pytest.approx(5e-9 / 4 / 20)
    assert char.tmax_needed(5e-9, 4e-9, 2e-9) == pytest.approx(2e-9 / 20)
    assert char.tmax_needed(5e-9, -4e-9, 8e-9) == pytest.approx(4e-9 / 20)


# SLOWEST SIDE STATE
MAJ3 = logic.Logic(inputs=("A", "B", "C"), output="Y", function="A&B|A&C|B&C")


@pytest.mark.parametrize("first, second", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_slowest_side_state_is_kept(first, second):
    subject = char.Subject("maj3", "unused.spice", ("A", "B", "C", "Y", "VPWR", "VGND", "VPB", "VNB"), MAJ3,
                           tag="c0")
    point_list = char.points(subject, TT, **SMALL)
    for index, point in enumerate(point_list):
        point.index = index
    leakages = [(subject, vector, state) for vector, state in logic.stable_states(MAJ3)]
    found = {}
    for point in point_list:
        pair = [arc for arc in point_list if arc.arc.pin == point.arc.pin
                and arc.arc.output_edge == point.arc.output_edge]
        delay = first if point is pair[0] else second
        found[point.index] = dict(d=delay, s=delay, q=0.0, qin=1e-15, ia=0.0, tm=1e-12, st=1e-8, d1=delay, s1=delay)
    leak = {index: dict(i=-1e-12, v=0.5 if state else 0.0) for index, (_, _, state) in enumerate(leakages)}
    data = char.tables([subject], TT, point_list, found, leakages, leak, **SMALL)
    arcs = data["cells"]["maj3"]["arcs"]
    assert {arc["when"] for arc in arcs if arc["pin"] == "A"} == {"(!B&C)|(B&!C)"}
    assert all(arc["delay"] == [[5e-9]] for arc in arcs)


def test_slowest_of_nothing_fails():
    with pytest.raises(logic.LogicError):
        logic.slowest([])


# NETLIST PORTS
def test_netlist_with_the_wrong_port_order_fails():
    netlist = os.path.join(CASES, "char_wrong_order.spice")
    with pytest.raises(char.CharError, match="ports Y A VPWR.*schematic's order is A Y VPWR"):
        char.own_subject("egmull__inv_1", netlist=netlist,
                         schematic=os.path.join(ROOT, "cells", "egmull__inv_1", "egmull__inv_1.cdl"))


def test_missing_netlist_fails():
    with pytest.raises(char.CharError, match="cannot read its netlist"):
        char.own_subject("egmull__inv_1", netlist=os.path.join(CASES, "no_such.spice"))


# TRANSITION INDICES
def test_shared_index_spans_both_edges_from_its_bottom_to_its_top():
    bottom, top = char.SHARED_INDEX_NS[SF.name]
    for edge in ("rise", "fall"):
        transitions = SF.transitions(edge)
        assert len(transitions) == char.SHARED_POINTS
        assert transitions[0] == pytest.approx(bottom * 1e-9) and transitions[-1] == pytest.approx(top * 1e-9)
        ratios = [b / a for a, b in zip(transitions, transitions[1:])]
        assert max(ratios) == pytest.approx(min(ratios))
    assert SF.transitions("rise") == SF.transitions("fall")
    assert SF.wait == pytest.approx(char.WAIT_TOPS * top * 1e-9)


def test_two_scales_keep_their_steps():
    assert TT.transitions("rise") == pytest.approx(tuple(step * 150e-9 for step in char.TRANSITION_STEPS))
    assert TT.transitions("fall", (1.0,)) == pytest.approx((120e-9,))
    assert TT.wait == pytest.approx(char.WAIT_TOPS * 750e-9)


def test_shared_index_takes_no_steps():
    with pytest.raises(char.CharError, match="sf_n40C_0v50: one index serves both edges"):
        SF.transitions("rise", (1.0,))


def test_every_corner_of_the_limits_has_exactly_one_index():
    for corner_ in char.corners(os.path.join(ROOT, char.LIMITS)):
        assert (corner_.name in char.SCALES_NS) != (corner_.name in char.SHARED_INDEX_NS), corner_.name


def test_indices_of_unequal_length_fail():
    subject = inv_subject()
    index = {"rise": (1e-7,), "fall": (1e-7, 2e-7)}
    with pytest.raises(char.CharError, match="rising and falling indices have 1 and 2 points"):
        char.tables([subject], TT, [], {}, [], {}, transitions=index)


def test_unknown_corner_fails():
    with pytest.raises(char.CharError, match="nokit_025C_0v50: no such corner"):
        char.corner("nokit_025C_0v50", os.path.join(ROOT, char.LIMITS))
    with pytest.raises(char.CharError, match="no transition scale"):
        char.Corner("nokit_025C_0v50", "tt", 0.5, 25.0).scales


# A SLOW POINT AT A TENTH OF ITS TMAX
def test_slow_point_agrees_at_a_tenth_of_its_tmax(tmp_path):
    netlist = os.path.join(ROOT, "build", "extracted", "egmull__inv_1.spice")
    assert os.path.exists(netlist), "build/extracted/egmull__inv_1.spice is built by make"
    subject = char.own_subject("egmull__inv_1", netlist=netlist,
                               schematic=os.path.join(ROOT, "cells", "egmull__inv_1", "egmull__inv_1.cdl"))
    slowest = len(SF.transitions("rise")) - 1
    point_list = [point for point in char.points(subject, SF, loads_ff=(20.0,))
                  if point.arc.pin_edge == "rise" and point.grid[0] == slowest]
    assert len(point_list) == 1
    point = point_list[0]
    leakages = [(subject, vector, state) for vector, state in logic.stable_states(subject.logic)]
    first = char.run_deck(char.deck([subject], SF, point_list, leakages, os.environ["PDK_ROOT"]), SF,
                          str(tmp_path / "own"))
    values = char.read_log(first, SF.name, point_list, leakages)[0][0]
    char.check_point(point, values, SF.name)
    fine = {0: (values["tm"] / 10, values["st"])}
    second = char.run_deck(char.deck([subject], SF, point_list, [], os.environ["PDK_ROOT"], fixed=fine), SF,
                           str(tmp_path / "fine"))
    line = [line for line in second.splitlines() if line.startswith("fixed 0")]
    assert len(line) == 1, second[-2000:]
    again = char.parse_fields(line[0], ("d", "s"), "fixed run")
    assert again["d"] == pytest.approx(values["d"], rel=0.01)
    assert again["s"] == pytest.approx(values["s"], rel=0.01)


# ENERGY
def test_energy_switches_leakage_at_the_input_half_way():
    point = char.points(inv_subject(), TT, **SMALL)[1]
    assert point.arc.output_edge == "rise"
    ramp = point.transition / (char.SLEW_HIGH - char.SLEW_LOW)
    t0, stop, vdd = ramp, 1e-6, 0.5
    before, after, internal = 2e-9, 5e-9, 1e-16
    halfway = t0 + ramp / 2
    charge = -(before / vdd * t0 + before / vdd * (halfway - t0) + after / vdd * (stop - halfway)
               + point.load * vdd + internal / vdd)
    values = dict(q=charge, ia=-before / vdd, d=3e-7, st=stop)
    assert char.energy(point, values, vdd, before, after) == pytest.approx(internal, rel=1e-6)
    swapped = char.energy(point, values, vdd, after, before)
    assert abs(swapped - internal) > 1e-16


def test_log_with_a_stopped_transient_fails():
    text = read_case("char_clean.txt").replace(
        "point 1 ", 'doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-25: trouble with node "y"\n'
        "tran simulation(s) aborted\npoint 1 ")
    with pytest.raises(char.CharError, match="tt_025C_0v50 point 1 .*egmull__inv_1.*stopped early"):
        char.characterise([inv_subject()], TT, "unused", log_text=text, **SMALL)


def test_a_broken_point_fails_only_the_cell_it_belongs_to():
    subject = inv_subject()
    point_list = char.points(subject, TT, **SMALL)
    for index, point in enumerate(point_list):
        point.index = index
    leakages = [(subject, vector, state) for vector, state in logic.stable_states(subject.logic)]
    found_points, found_leakage = char.log_results(read_case("char_missing_measure.txt"), TT.name, point_list,
                                                   leakages)
    char.require(found_points, found_leakage, TT.name, point_list[:1], list(enumerate(leakages)))
    with pytest.raises(char.CharError, match="point 1 .*the measure q is missing"):
        char.require(found_points, found_leakage, TT.name, point_list[1:], [])


# READING AN EARLIER RUN AGAIN

def test_reread_without_an_earlier_run_fails_naming_the_folder(tmp_path):
    with pytest.raises(char.CharError, match=r"no earlier run to read in .*egmull__inv_1 .*without --reread"):
        char.read_run(str(tmp_path / "egmull__inv_1"), "tt_025C_0v50")


def test_reread_of_a_log_from_another_deck_fails(tmp_path):
    netlist = tmp_path / "egmull__inv_1.spice"
    netlist.write_text(".subckt egmull__inv_1 A Y VPWR VGND VPB VNB\n.ends\n")
    subject = char.Subject("egmull__inv_1", str(netlist), ("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
                           logic.logic("egmull__inv_1"), tag="c0")
    corner = char.corner("tt_025C_0v50")
    points = char.points(subject, corner)
    for index, point in enumerate(points):
        point.index = index
    leakages = [(subject, vector, state) for vector, state in logic.stable_states(subject.logic)]
    wanted = char.deck([subject], corner, points, leakages, "pdk")
    other = char.deck([subject], char.corner("tt_025C_1v80"), char.points(subject, char.corner("tt_025C_1v80")),
                      leakages, "pdk")
    with pytest.raises(char.CharError, match="is not the one this run would write"):
        char.characterise([subject], corner, str(tmp_path), root="pdk", log_text="done\n", stored_deck=other)
    netlist.write_text(".subckt egmull__inv_1 A Y VPWR VGND VPB VNB\n* changed\n.ends\n")
    with pytest.raises(char.CharError, match="is not the one this run would write"):
        char.characterise([subject], corner, str(tmp_path), root="pdk", log_text="done\n", stored_deck=wanted)
