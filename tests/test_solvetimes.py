import pytest

from conftest import CASES
from egmull import cdl, place, route, solve, solvetimes


def record(time, limit=60.0, status="OPTIMAL", stage="route"):
    return ("egmull__x_1", stage, status, time, limit)


@pytest.mark.parametrize("time, status, expected", [
    (30.0, "OPTIMAL", ""),
    (30.01, "OPTIMAL", "over half"),
    (1.0, "INFEASIBLE", ""),
    (60.0, "FEASIBLE", "undecided"),
    (60.0, "UNKNOWN", "undecided"),
])
def test_flag_at_half_the_limit(time, status, expected):
    assert solvetimes.flag(time, 60.0, status) == expected


def test_worst_share_in_both_orders():
    small, large = record(5.0, stage="a"), record(2.0, limit=3.0, stage="b")
    assert solvetimes.worst([small, large]) == large
    assert solvetimes.worst([large, small]) == large


def test_no_record_fails():
    with pytest.raises(ValueError, match="no solve"):
        solvetimes.worst([])


def test_mutex_shaped_case_routes_within_half_its_limits():
    cell = cdl.read(f"{CASES}/egmull__mutexcase_1.cdl")
    solve.RECORDS.clear()
    route.route(place.place(cell), cell.ports)
    assert solve.RECORDS
    for _, stage, status, time, limit in solve.RECORDS:
        assert status in ("OPTIMAL", "INFEASIBLE"), stage
        assert time <= solvetimes.HALF * limit, stage


def test_section_is_replaced_between_its_markers(tmp_path):
    page = tmp_path / "times.md"
    page.write_text(f"# times\n{solvetimes.BEGIN}\nold\n{solvetimes.END}\ntail\n")
    solvetimes.replace_section(str(page), "new")
    assert page.read_text() == f"# times\n{solvetimes.BEGIN}\nnew\n{solvetimes.END}\ntail\n"


def test_page_without_markers_fails(tmp_path):
    page = tmp_path / "times.md"
    page.write_text(f"# times\n{solvetimes.END}\n{solvetimes.BEGIN}\n")
    with pytest.raises(SystemExit, match="needs one"):
        solvetimes.replace_section(str(page), "new")


def test_change_names_the_rule_or_the_patch():
    assert solvetimes.change((), None) == "-"
    assert solvetimes.change(("poly.2",), None) == "poly.2 dropped"
    assert solvetimes.change((), "tests/faults/c2_1_keeper_cut.patch") == "patch c2_1_keeper_cut"


def test_patched_cases_are_read_under_their_patch(tmp_path, monkeypatch):
    from conftest import ROOT
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(solvetimes, "RUN_DIR", str(tmp_path))
    for path, _, patch in solvetimes.PATCHED:
        text = open(solvetimes.patched_copy(path, patch)).read()
        assert text != open(path).read()
