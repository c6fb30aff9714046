import pytest

from egmull import liberty
from egmull.liberty import LibertyError

TRANSITIONS = [0.02, 0.05, 0.1, 0.2, 0.5]
LOADS = [0.001, 0.003, 0.008, 0.02, 0.05]


def bilinear(transition, load):
    return 0.3 + 2.0 * transition + 5.0 * load + 40.0 * transition * load


def test_lookup_is_exact_at_every_grid_point():
    rows = [[0.1 * i + 0.01 * j + 0.001 * i * j for j in range(5)] for i in range(5)]
    table = (TRANSITIONS, LOADS, rows)
    for i, transition in enumerate(TRANSITIONS):
        for j, load in enumerate(LOADS):
            assert liberty.lookup(table, transition, load) == rows[i][j]


@pytest.mark.parametrize("transition, load", [(0.03, 0.002), (0.1, 0.01), (0.35, 0.04), (0.02, 0.0055),
                                              (0.07, 0.05)])
def test_lookup_is_bilinear_inside(transition, load):
    rows = [[bilinear(t, c) for c in LOADS] for t in TRANSITIONS]
    table = (TRANSITIONS, LOADS, rows)
    assert liberty.lookup(table, transition, load) == pytest.approx(bilinear(transition, load), rel=1e-12)


def test_lookup_mixes_the_four_corners_of_a_cell():
    table = ([1.0, 2.0], [10.0, 20.0], [[0.0, 1.0], [2.0, 7.0]])
    assert liberty.lookup(table, 1.5, 15.0) == pytest.approx((0.0 + 1.0 + 2.0 + 7.0) / 4)
    assert liberty.lookup(table, 1.25, 10.0) == pytest.approx(0.5)


@pytest.mark.parametrize("transition, load, message", [
    (0.0198, 0.008, r"^transition 0\.0198 lies outside the table's range 0\.02 to 0\.5$"),
    (0.505, 0.008, r"^transition 0\.505 lies outside the table's range 0\.02 to 0\.5$"),
    (0.1, 0.00099, r"^load 0\.00099 lies outside the table's range 0\.001 to 0\.05$"),
    (0.1, 0.0505, r"^load 0\.0505 lies outside the table's range 0\.001 to 0\.05$")],
    ids=["transition_below", "transition_above", "load_below", "load_above"])
def test_lookup_outside_the_indices_fails(transition, load, message):
    rows = [[1.0] * len(LOADS) for _ in TRANSITIONS]
    with pytest.raises(LibertyError, match=message):
        liberty.lookup((TRANSITIONS, LOADS, rows), transition, load)


@pytest.mark.parametrize("text, words", [
    ("library (x) { a : 1; b (", "stops inside a statement"),
    ("library (x) { a : ", "stops inside a statement"),
    ("library (x) { a : 1; } trailing }", "follows the library's closing brace"),
    ("library (x) a : 1; }", "not followed by its body"),
    ('library (x) { t ("tmpl") { index_1 ("1, 2"); values ("1, 2"); } }', None),
])
def test_broken_liberty_text_fails(text, words):
    if words is None:
        table = liberty.parse(text).one("t")
        with pytest.raises(liberty.LibertyError, match="has no index_2"):
            liberty.read_table(table)
        return
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.parse(text)
