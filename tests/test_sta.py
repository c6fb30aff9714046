import os
import subprocess

import pytest

from conftest import CASES, ROOT
from egmull.block import sta
from egmull.block.sta import StaError

CLEAN = {"latency_rise": 1132.3523, "latency_fall": 1276.4415, "loop_rise": 593.0126, "loop_fall": 631.2182}


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


@pytest.fixture(scope="module")
def pipeline():
    return sta.read_pipeline(os.path.join(CASES, "sta_pipeline_c2.v"))


def read(name, pipeline):
    return sta.read_report(case(name), pipeline, name)


def edge_lines(name):
    return list(enumerate(case(name).splitlines(), 1))


# REPORTS

def test_clean_report(pipeline):
    figures, failures = read("sta_clean.txt", pipeline)
    assert failures == []
    assert figures == pytest.approx(CLEAN)


def test_missing_path_fails(pipeline):
    figures, failures = read("sta_missing_path.txt", pipeline)
    assert "loop_fall" not in figures
    assert failures == ["sta_missing_path.txt: no path for the stage 2 loop, B falling"]


def test_path_without_slack_fails(pipeline):
    with pytest.raises(StaError, match="path from in_req to out_req has no slack line"):
        read("sta_no_slack.txt", pipeline)


def test_zero_delay_arc_fails(pipeline):
    _, failures = read("sta_zero_arc.txt", pipeline)
    assert len(failures) == 4
    assert all("cell arc to stage3/Y reads a zero delay" in failure for failure in failures)


@pytest.mark.parametrize("name", ["sta_two_paths_slow_first.txt", "sta_two_paths_slow_last.txt"])
def test_worst_of_two_paths(pipeline, name):
    figures, failures = read(name, pipeline)
    assert failures == []
    assert figures["latency_rise"] == pytest.approx(1148.6923)


def test_disabled_b_pin_fails(pipeline):
    _, failures = read("sta_disabled_b.txt", pipeline)
    assert [f.split(": ", 2)[-1] for f in failures] == ["stage4 B Y when: A constraint",
                                                         "stage4 B Y when: !A constraint"]


def test_loop_breaks_and_a_disabled_inverter_fail(pipeline):
    failures = sta.disabled_edges(edge_lines("sta_edges_loop_broken.txt"), pipeline, "edges")
    flagged = [f.split(": ", 2)[-1] for f in failures]
    assert flagged[0] == "ack1 A Y constraint"
    assert flagged[1:] == [f"stage{n} A Y when: {when} loop" for n in (2, 3, 4) for when in ("B", "!B")]


def test_reset_held_at_zero_is_no_loop_edge():
    c2r = sta.read_pipeline(os.path.join(ROOT, "block", "pipeline.v"))
    assert sta.disabled_edges(edge_lines("sta_edges_c2r.txt"), c2r, "edges") == []


def test_check_arcs_to_r_are_no_loop_edge_but_a_to_y_is():
    c2r = sta.read_pipeline(os.path.join(ROOT, "block", "pipeline.v"))
    lines = [(1, "stage2 A R when: B constant"), (2, "stage2 A Y when: B&!R constant")]
    failures = sta.disabled_edges(lines, c2r, "edges")
    assert [f.split(": ", 2)[-1] for f in failures] == ["stage2 A Y when: B&!R constant"]


def test_garbled_line_fails(pipeline):
    with pytest.raises(StaError, match=r"sta_garbled.txt:25: unparsed line"):
        read("sta_garbled.txt", pipeline)


def test_missing_report_fails(pipeline, tmp_path):
    with pytest.raises(StaError, match="cannot read"):
        sta.read_corner("tt_025C_0v50", pipeline, str(tmp_path))


# TOKENS AND BAND

def test_tokens_fields():
    assert sta.tokens_figures(case("sta_tokens.txt")) == {"cycle": 1454.0, "latency": 1210.0}


def test_missing_tokens_field_fails():
    with pytest.raises(StaError, match="the tt_025C_0v50 line has no latency field"):
        sta.tokens_figures(case("sta_tokens_no_latency.txt"))


def test_missing_tokens_line_fails():
    text = "\n".join(line for line in case("sta_tokens.txt").splitlines() if not line.startswith("tt_"))
    with pytest.raises(StaError, match="0 lines for tt_025C_0v50"):
        sta.tokens_figures(text)


@pytest.mark.parametrize("figure", ["latency", "cycle"])
@pytest.mark.parametrize("value, inside", [(670.0, True), (669.0, False), (1500.0, True), (1501.0, False)])
def test_band_ends(figure, value, inside):
    figures = {"latency_rise": 1000.0, "loop_rise": 500.0, "loop_fall": 500.0}
    if figure == "latency":
        figures["latency_rise"] = value
    else:
        figures["loop_rise"] = figures["loop_fall"] = value / 2
    lines, ok = sta.against_tokens(figures, {"latency": 1000.0, "cycle": 1000.0})
    assert ok is inside
    assert ("OUTSIDE" in " ".join(lines)) is not inside


# VIEW

def test_view_of_the_block(tmp_path):
    netlist = os.path.join(ROOT, "block", "pipeline.v")
    with open(netlist) as f:
        assert sta.loops(sta.parse_netlist(f.read(), netlist))
    source = sta.write_view(netlist, str(tmp_path))
    view = sta.parse_netlist((tmp_path / sta.VIEW).read_text(), "view")
    ports = dict((name, direction) for direction, name in view.ports)
    users = {}
    for instance in view.instances:
        for net in instance.pins.values():
            users[net] = users.get(net, 0) + 1
    by_name = {instance.name: instance for instance in view.instances}
    for number, stage in enumerate(source.stages, 1):
        b = by_name[stage.instance.name].pins["B"]
        assert b == f"ack_b{number}" and ports[b] == "input" and users[b] == 1
        assert ports[stage.ack_net] == "output"
        assert by_name[stage.inverter].pins["Y"] == stage.ack_net
    assert sta.loops(view) == []


def test_view_of_a_c2r_pipeline(tmp_path):
    sta.write_view(os.path.join(ROOT, "block", "pipeline.v"), str(tmp_path))
    assert "set view_reset_port {reset}" in (tmp_path / sta.FACTS).read_text()
    assert ".B(ack_b2), .R(reset)" in (tmp_path / sta.VIEW).read_text()


@pytest.mark.parametrize("old, new, message", [
    (".A(r1),     .B(a2)", "r1, a2", "not a named pin"),
    ("wire r1, r2, r3, r4;", "wire r1, r2, r3, r4;\n  assign r1 = r2;", "is not understood"),
    (".B(a3)", ".B(out_ack)", "is on port out_ack"),
])
def test_netlist_not_understood_fails(tmp_path, old, new, message):
    text = case("sta_pipeline_c2.v")
    assert old in text
    path = tmp_path / "pipeline.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(StaError, match=message):
        sta.read_pipeline(str(path))


def test_sta_end_to_end(tmp_path):
    sta.write_view(os.path.join(CASES, "sta_pipeline_c2.v"), str(tmp_path))
    corner = "tt_025C_1v80"
    env = dict(os.environ, EGMULL_CORNER=corner, EGMULL_STA_FOLDER=str(tmp_path))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "block/sta.tcl"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    pipeline = sta.read_pipeline(os.path.join(CASES, "sta_pipeline_c2.v"))
    figures, failures = sta.read_corner(corner, pipeline, str(tmp_path))
    assert failures == []
    assert figures["latency_rise"] == pytest.approx(0.7925, abs=2e-4)


# INTERNAL NODES
@pytest.mark.parametrize("corner", ["tt_025C_0v50", "ss_n40C_0v50"])
def test_opensta_lists_each_statetable_node_as_internal(tmp_path, corner):
    script = tmp_path / "pins.tcl"
    script.write_text(f"read_liberty lib/egmull__{corner}.lib\n"
                      "read_verilog block/pipeline.v\n"
                      "link_design egmull_pipeline\n"
                      "report_instance stage1\n"
                      "report_instance spare_join\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    pins = [line.split() for line in run.stdout.splitlines() if line.strip().startswith("IQ ")]
    assert [words[1] for words in pins] == ["internal", "internal"], run.stdout
    assert "unknown" not in run.stdout and "Warning" not in run.stdout
