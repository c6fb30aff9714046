import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from egmull import intent, liberty
from egmull.intent import IntentError

CONFIG = "signoff/egmull.toml"
NEW_CELLS = ("egmull__inv_2", "egmull__buf_2", "egmull__tie_1")

# The bench's 100 ps edge lies far under the 0.5 V tables' first transition
# (24 to 30 ns), so there the Liberty value is extrapolated as OpenSTA does.
# The bench and the tables agreed within 1.3 % when the rows were set, and
# each cell's rise and fall lie 5 to 12 % apart, so 3 % also catches a
# swapped edge.
TOLERANCE = 0.03


def library(corner):
    with open(os.path.join(ROOT, "lib", f"egmull__{corner}.lib")) as f:
        return liberty.parse(f.read())


def new_delay_specs():
    for one in intent.read_all(ROOT):
        if one.cell not in NEW_CELLS:
            continue
        for spec in one.specs:
            if spec.testbench == intent.DECK_BENCH:
                yield one, spec


def simulate(bench, corner, out):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    base = tmp_path_factory.mktemp("intents")
    runs = {("intents", "tt_025C_0v50"), ("intents", "tt_025C_1v80"), ("tie_1", "tt_025C_0v50")}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        done = {run: pool.submit(simulate, *run, base / "_".join(run)) for run in runs}
    # signoff sim judges every row of a bench at the corner it runs, so its
    # exit code reads the 1.8 V rows at 0.5 V; the line of figures decides.
    result = {}
    for (bench, corner), future in done.items():
        _, text = future.result()
        result[(bench, corner)] = intent.sim_figures(text, bench, corner)
    return result


# EACH NEW INTENT AGAINST LIBERTY

def test_every_new_delay_intent_agrees_with_its_liberty_table(figures):
    checked = 0
    for one, spec in new_delay_specs():
        for corner in spec.corners:
            related, output, edge = intent.arc_of(one, spec)
            table = intent.liberty_delay(library(corner), one.cell, output, related, edge)
            problems = intent.against_liberty(figures[("intents", corner)][spec.measure], spec, table,
                                              TOLERANCE)
            assert problems == [], problems
            checked += 1
    assert checked == 8


def test_tie_levels_follow_the_liberty_functions(figures):
    cell = library("tt_025C_0v50").find("cell", "egmull__tie_1")
    assert len(cell) == 1
    functions = {pin.names[0]: pin.attributes.get("function", "").strip() for pin in cell[0].find("pin")
                 if pin.attributes.get("direction") == "output"}
    assert functions == {"HI": "1", "LO": "0"}
    assert figures[("tie_1", "tt_025C_0v50")]["tie_1_level_pct"] < 1


# THE COMPARISON ITSELF

TABLE = ([24.0, 60.0, 120.0], [0.001, 0.02], [[40.0, 50.0], [46.0, 56.0], [58.0, 68.0]])


def test_extrapolation_follows_the_first_two_points():
    assert intent.extrapolated(TABLE, 24.0, 0.02) == pytest.approx(50.0)
    assert intent.extrapolated(TABLE, 42.0, 0.02) == pytest.approx(53.0)
    assert intent.extrapolated(TABLE, 0.06, 0.02) == pytest.approx(50.0 - 23.94 / 6)


def test_extrapolation_refuses_a_load_outside_the_table():
    with pytest.raises(liberty.LibertyError, match="load 0.05"):
        intent.extrapolated(TABLE, 0.06, 0.05)


def spec_of(name):
    return next(spec for _, spec in new_delay_specs() if spec.name == name)


@pytest.mark.parametrize("figure, table, count", [
    (51.4, 50.0, 0), (51.6, 50.0, 1), (48.4, 50.0, 1), (50.0, 51.5, 0), (50.0, 51.6, 1)])
def test_tolerance_just_past_either_side(figure, table, count):
    assert len(intent.against_liberty(figure, spec_of("inv_2_tphl_0v5"), table, TOLERANCE)) == count


def test_liberty_past_the_row_is_caught():
    problems = intent.against_liberty(61.0, spec_of("inv_2_tphl_0v5"), 61.0, TOLERANCE)
    assert problems == ["inv_2_tphl_0v5: the Liberty gives 61 ns, past the row's 60 ns"]


def test_picoseconds_are_taken_as_picoseconds():
    assert intent.against_liberty(62.0, spec_of("inv_2_tphl_1v8"), 0.062, TOLERANCE) == []
    assert intent.against_liberty(62.0, spec_of("inv_2_tphl_1v8"), 0.124, TOLERANCE) != []


def test_each_new_cells_edges_lie_further_apart_than_the_tolerance():
    for cell in ("egmull__inv_2", "egmull__buf_2"):
        for corner in ("tt_025C_0v50", "tt_025C_1v80"):
            rise = intent.liberty_delay(library(corner), cell, "Y", "A", "rise")
            fall = intent.liberty_delay(library(corner), cell, "Y", "A", "fall")
            assert abs(rise - fall) > 1.5 * TOLERANCE * min(rise, fall), (cell, corner, rise, fall)


@pytest.mark.parametrize("first, second", [(30.0, 20.0), (20.0, 30.0)])
def test_the_slower_of_two_side_states_is_taken(first, second):
    text = LIB.replace("FIRST", str(first)).replace("SECOND", str(second))
    value = intent.liberty_delay(liberty.parse(text), "egmull__x_1", "Y", "A", "fall", 10.0, 0.02)
    assert value == pytest.approx(30.0)


LIB = """library (x) {
  cell (egmull__x_1) {
    pin (Y) {
      direction : output;
      timing () { related_pin : "A"; when : "B";
        cell_fall (t) { index_1 ("10, 20"); index_2 ("0.001, 0.02"); values ("1, FIRST", "1, 1"); } }
      timing () { related_pin : "A"; when : "!B";
        cell_fall (t) { index_1 ("10, 20"); index_2 ("0.001, 0.02"); values ("1, SECOND", "1, 1"); } }
    }
  }
}
"""


def test_a_missing_arc_fails():
    with pytest.raises(IntentError, match="no cell_rise table from A to Y"):
        intent.liberty_delay(liberty.parse(LIB.replace("FIRST", "1").replace("SECOND", "1")),
                             "egmull__x_1", "Y", "A", "rise", 10.0, 0.02)


def test_the_edges_come_from_the_meas_line():
    one = next(one for one, spec in new_delay_specs() if spec.name == "buf_2_tphl_0v5")
    assert intent.arc_of(one, spec_of("buf_2_tphl_0v5")) == ("A", "Y", "fall")
    assert intent.arc_of(one, spec_of("buf_2_tplh_1v8")) == ("A", "Y", "rise")


@pytest.mark.parametrize("text, problem", [
    ("intents tt_025C_0v50: a=1.5, b=2\n", None),
    ("intents tt_025C_1v80: a=1.5\n", "no line of figures"),
    ("intents tt_025C_0v50: a=1.5, b=two\n", "cannot read the figure 'b=two'"),
    ("", "no line of figures"),
])
def test_simulation_output_is_read_strictly(text, problem):
    if problem is None:
        assert intent.sim_figures(text, "intents", "tt_025C_0v50") == {"a": 1.5, "b": 2.0}
    else:
        with pytest.raises(IntentError, match=problem):
            intent.sim_figures(text, "intents", "tt_025C_0v50")
