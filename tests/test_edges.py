import os

import pytest

from conftest import CASES
from egmull import char, edges, liberty
from egmull.edges import EdgeError

SF = char.Corner("sf_n40C_0v50", "sf", 0.5, -40.0)
FASTEST = 1.72393e-06                   # u2's fall in the stored log


def read_case(name):
    return open(os.path.join(CASES, name)).read()


def read(text, tmax=edges.chain_tmax(SF)):
    return edges.read_chain_log(text, SF.name, edges.measured_stages(), tmax)


# CHAIN LOG
def test_clean_chain_log_gives_every_stage():
    found = read(read_case("edges_chain_clean.txt"))
    assert set(found) == {"u2", "u3", "c1", "u4", "c2", "u5", "u6"}
    assert found["u2"] == {"rise": 8.46768e-06, "fall": FASTEST}


@pytest.mark.parametrize("old, new, words", [
    ("edge u4 rise=1.11482E-05 fall=4.18058E-06\n", "", "stage u4 (egmull__inv_1): no result in the log"),
    ("rise=1.11482E-05", "rise=", "stage u4 (egmull__inv_1): the measure rise is missing"),
    ("fall=1.061E-05", "fall=abc", "stage c2 (egmull__c2_1): the measure fall reads 'abc'"),
    ("fall=1.061E-05", "fall=-1.061E-05", "stage c2 (egmull__c2_1): its fall time -1.061e-05 s is not positive"),
    ("edge u6 ", "edge u9 ", "a line the deck does not write: 'edge u9"),
    ("edge c1 rise=2.21858E-05", "edge c1 rise=2.21858E-05 extra=1", "garbled line"),
    ("done\n", "", "ends before the deck's last line"),
    ("edge u5 ", "tran simulation(s) aborted\nedge u5 ", "stopped early"),
])
def test_broken_chain_log_fails(old, new, words):
    text = read_case("edges_chain_clean.txt")
    assert old in text
    with pytest.raises(EdgeError, match=r"^sf_n40C_0v50.*" + words.replace("(", r"\(").replace(")", r"\)")):
        read(text.replace(old, new))


def test_repeated_stage_fails():
    text = read_case("edges_chain_clean.txt").replace("done\n", "edge u2 rise=1e-6 fall=1e-6\ndone\n")
    with pytest.raises(EdgeError, match="a line the deck does not write"):
        read(text)


@pytest.mark.parametrize("share, fit", [(1.0, True), (1.001, False)])
def test_tmax_just_inside_and_just_past_a_twentieth_of_the_fastest_edge(share, fit):
    tmax = FASTEST / edges.TMAX_SHARE * share
    if fit:
        read(read_case("edges_chain_clean.txt"), tmax)
    else:
        with pytest.raises(EdgeError, match="stage u2 .*TMAX .* exceeds a 20th of its fall time"):
            read(read_case("edges_chain_clean.txt"), tmax)


def test_starting_levels_follow_the_chain():
    levels = edges.starting_levels()
    assert levels[:4] == [0, 1, 0, 1]
    assert levels[4] == levels[3]       # c1 follows its A


# CLOSURE
def tables_of(rise, fall, cell="egmull__inv_1"):
    arcs = [{"pin": "A", "output_edge": "rise", "slew": [[rise]]}, {"pin": "A", "output_edge": "fall", "slew": [[fall]]}]
    return {"corner": SF.name, "cells": {cell: {"arcs": arcs}}}


def merged(*datas):
    cells = {}
    for data in datas:
        cells.update(data["cells"])
    return {"corner": SF.name, "cells": cells}


@pytest.mark.parametrize("order", [0, 1])
def test_fastest_outputs_are_the_least_in_either_order(order):
    parts = [tables_of(5e-6, 2e-6, "egmull__inv_1"), tables_of(3e-6, 4e-6, "egmull__c2_1")]
    best = edges.fastest_outputs(merged(*(parts if order == 0 else parts[::-1])))
    assert best["rise"] == (3e-6, "egmull__c2_1", "A")
    assert best["fall"] == (2e-6, "egmull__inv_1", "A")


def test_an_edge_that_no_arc_gives_fails():
    data = tables_of(5e-6, 2e-6)
    data["cells"]["egmull__inv_1"]["arcs"].pop()
    with pytest.raises(EdgeError, match="sf_n40C_0v50: no arc gives a fall output"):
        edges.fastest_outputs(data)


def test_closure_settles_where_each_edge_follows_the_other():
    # An inverter whose rise hardly depends on its input and whose fall is
    # 0.15 of its rising input, as inv_1 behaves at sf, -40 C.
    def run(index, round_):
        return tables_of(5.1e-6 + 1e-3 * index["fall"][0], 0.15 * index["rise"][0])

    rounds = edges.closure(SF, run=run)
    inputs, best = rounds[-1]
    assert best["rise"][0] == pytest.approx(5.1e-6, rel=1e-3)
    assert best["fall"][0] == pytest.approx(0.15 * 5.1e-6, rel=1e-3)
    assert inputs["rise"] == pytest.approx(best["rise"][0], rel=edges.SETTLED)


def test_closure_that_never_settles_fails():
    def run(index, round_):
        return tables_of(0.5 * index["fall"][0], 0.5 * index["rise"][0])

    with pytest.raises(EdgeError, match=f"sf_n40C_0v50: the fastest edges did not settle within {edges.ROUNDS} rounds"):
        edges.closure(SF, run=run)


# BOTTOMS AGAINST THE COMMITTED TABLES
# The closure again, read from lib/ by interpolation at the lightest load,
# so a cell that changes without a new bottom in egmull/char.py fails here.
def slews_at_lightest_load(corner_name):
    library = liberty.parse(open(os.path.join("lib", f"egmull__{corner_name}.lib")).read())
    known, problems, arcs = liberty.templates(library), liberty.Problems(), []
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.attributes.get("direction") == "output":
                for _, kind, edge, input_edges, table in liberty.flow_tables(pin, cell.names[0], known, problems):
                    if kind in liberty.SLEW_TABLES:
                        arcs.append((edge, input_edges, table))
    assert not problems and arcs
    return arcs


def closure_from_tables(corner_name):
    arcs = slews_at_lightest_load(corner_name)
    fastest = {edge: min(table[0][0] for _, edges_in, table in arcs if edge in edges_in) for edge in ("rise", "fall")}
    for _ in range(20):
        found = {edge: min(liberty.lookup(table, fastest[edge_in], table[1][0])
                           for out, edges_in, table in arcs if out == edge for edge_in in edges_in)
                 for edge in ("rise", "fall")}
        if all(abs(found[edge] - fastest[edge]) <= 1e-4 * fastest[edge] for edge in found):
            return found
        fastest = {edge: max(found[edge], min(table[0][0] for _, edges_in, table in arcs if edge in edges_in))
                   for edge in found}
    raise AssertionError(f"{corner_name}: the closure does not settle")


@pytest.mark.parametrize("corner_name", sorted(char.SHARED_INDEX_NS))
def test_index_bottom_is_the_fastest_edge_of_the_committed_tables_rounded_down(corner_name):
    bottom = char.SHARED_INDEX_NS[corner_name][0]          # ns, the time unit of the libraries
    fastest = min(closure_from_tables(corner_name).values())
    assert bottom <= fastest < 1.05 * bottom, (corner_name, bottom, fastest)
