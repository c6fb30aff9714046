import importlib.util
import json
import os

import pytest

from conftest import ROOT
from egmull import citimes, deps


@pytest.mark.parametrize("req, ok", [("pytest>=1.0", True), ("pytest>=999.0", False),
                                     ("nosuchpackage>=1.0", False)])
def test_deps_version_either_side(req, ok):
    assert deps.satisfied(req) is ok


def test_deps_exact_pin_both_orders():
    from importlib import metadata
    have = metadata.version("pytest")
    assert deps.satisfied(f"pytest=={have}")
    assert not deps.satisfied(f"pytest=={have}.1")


def test_deps_garbled_requirement_fails():
    with pytest.raises(SystemExit, match="cannot read requirement"):
        deps.satisfied("pytest~=8")


def test_deps_reads_the_pin():
    assert "ortools==9.15.6755" in deps.wanted(os.path.join(ROOT, "pyproject.toml"))


def test_citimes_lines_and_failures(tmp_path):
    good = tmp_path / "report.json"
    good.write_text(json.dumps({"checks": {"drc": {"status": "pass", "seconds": 6.04}}}))
    assert citimes.lines(str(good)) == ["  - signoff drc: 6.0 s (pass)"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    with pytest.raises(SystemExit, match="check drc has no time"):
        citimes.lines(str(bad))
    empty = tmp_path / "empty.json"
    empty.write_text("{}")
    with pytest.raises(SystemExit, match="no checks"):
        citimes.lines(str(empty))
    with pytest.raises(FileNotFoundError):
        citimes.lines(str(tmp_path / "missing.json"))


def _runner(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _sizing_runner():
    return _runner("run_sizing_inv_1")


def test_sizing_parser_fails_on_a_short_log():
    run = _sizing_runner()
    with pytest.raises(SystemExit, match="sweep rows missing"):
        run.parse_sweep("SIZING vdd=1.8 wn=0.6 wp=1.6 tphl=8.5e-11 tplh=9.7e-11\n")
    with pytest.raises(SystemExit, match="did not print tphl and tplh"):
        run.parse_plain("tphl = 8.5e-11\n")
    assert run.parse_plain("tphl = 8.5e-11\ntplh = 9.7e-11\n") == (8.5e-11, 9.7e-11)


# SIZING REPORT
INV_1_HEADING = "## egmull__inv_1 sizing: nfet_01v8_lvt and pfet_01v8 widths"
BUF_2_HEADING = "## egmull__inv_2, egmull__buf_2 and egmull__tie_1"


def test_sizing_report_has_each_section_once():
    text = open(os.path.join(ROOT, "reports", "sizing.md")).read()
    for heading in (INV_1_HEADING, BUF_2_HEADING):
        assert text.splitlines().count(heading) == 1, heading


INV_1_PART = f"{INV_1_HEADING}\n\nold inv_1 text\n\n### Sweep\n\n| a | b |\n\n"
BUF_2_PART = f"{BUF_2_HEADING}\n\nold buf_2 text\n\n### tie_1\n\nold tie text\n"
REPORT_TEXT = f"# egmull sizing\n\nTitle paragraph.\n\n{INV_1_PART}{BUF_2_PART}"


@pytest.mark.parametrize("name, heading, other", [("run_sizing_inv_1", INV_1_HEADING, BUF_2_PART),
                                                  ("run_sizing_buf_2", BUF_2_HEADING, INV_1_PART)])
def test_sizing_runner_rewrites_its_own_section_only(tmp_path, name, heading, other):
    run = _runner(name)
    report = tmp_path / "sizing.md"
    report.write_text(REPORT_TEXT)
    body = f"{heading}\n\nnew text\n\n### Choice\n\nnew choice\n"
    run.write_section(body, report)
    text = report.read_text()
    assert text.startswith("# egmull sizing\n\nTitle paragraph.\n\n")
    assert other in text and body in text
    assert "old" not in text.replace(other, "")
    run.write_section(body, report)
    assert report.read_text() == text


@pytest.mark.parametrize("name, heading", [("run_sizing_inv_1", INV_1_HEADING), ("run_sizing_buf_2", BUF_2_HEADING)])
def test_sizing_runner_appends_a_missing_section(tmp_path, name, heading):
    run = _runner(name)
    report = tmp_path / "sizing.md"
    report.write_text("# egmull sizing\n\nTitle paragraph.\n")
    run.write_section(f"{heading}\n\nbody\n", report)
    assert report.read_text() == f"# egmull sizing\n\nTitle paragraph.\n\n{heading}\n\nbody\n"


@pytest.mark.parametrize("name, heading", [("run_sizing_inv_1", INV_1_HEADING), ("run_sizing_buf_2", BUF_2_HEADING)])
def test_sizing_runner_refuses_a_doubled_section_or_no_report(tmp_path, name, heading):
    run = _runner(name)
    errors = (SystemExit, getattr(run, "SizingError", SystemExit))
    report = tmp_path / "sizing.md"
    report.write_text(f"# egmull sizing\n\n{heading}\n\none\n\n{heading}\n\ntwo\n")
    with pytest.raises(errors, match="2 times"):
        run.write_section(f"{heading}\n\nbody\n", report)
    with pytest.raises(errors, match="is missing"):
        run.write_section(f"{heading}\n\nbody\n", tmp_path / "absent.md")


# BUF_2 SWEEP
def _buf_2():
    return _runner("run_sizing_buf_2")


def _sweep_line(vdd=0.5, copy="n1p2", wn=0.6, wp=0.8, tplh="7.8e-08", tphl="8.3e-08", q=(0.0, -0.95, 0.0)):
    return (f"SIZING vdd={vdd} copy={copy} wn={wn} wp={wp} tplh={tplh} tphl={tphl} "
            f"q0={q[0]} q1={q[1]} q2={q[2]}")


SMALL = {"vdd": [0.5], "wp": [0.8], "wn": [0.6], "copy": ["n1p2"]}


def test_buf_2_bench_lists_every_finger_arrangement():
    run = _buf_2()
    lists = run.bench_lists(open(os.path.join(ROOT, "benches", "sizing_buf_2.sp")).read())
    assert lists["vdd"] == [0.5, 1.8]
    assert sorted(lists["copy"]) == [f"n{n}p{p}" for n in (1, 2) for p in (1, 2, 3, 4)]
    assert 0.6 in lists["wn"] and 0.8 in lists["wp"]
    assert max(lists["wn"]) <= 0.87 and max(lists["wp"]) <= 1.24 and min(lists["wn"] + lists["wp"]) >= 0.42


def test_buf_2_bench_without_a_sweep_list_fails():
    run = _buf_2()
    with pytest.raises(run.SizingError, match="'foreach wn' line, found 0"):
        run.bench_lists("foreach vdd 0.5\nforeach wp 0.8\nforeach copy n1p1\n")
    with pytest.raises(run.SizingError, match="does not name its fingers"):
        run.bench_lists("foreach vdd 0.5\nforeach wp 0.8\nforeach wn 0.6\nforeach copy n3p1\n")


def test_buf_2_sweep_parses_a_clean_log():
    run = _buf_2()
    log = "\n".join([_sweep_line(), _sweep_line(copy="inv_1", q=(0.0, -0.96, 0.0)), "SIZING done"])
    buffers, reference = run.parse_sweep(log, SMALL)
    edges = buffers[(0.5, run.Size(1, 2, 0.6, 0.8))]
    assert edges.mean == pytest.approx(8.05e-8)
    assert edges.cin_rise == pytest.approx(1.9e-15) and edges.cin_fall == pytest.approx(1.9e-15)
    assert reference[(0.5, 0.6, 0.8)].cin_rise == pytest.approx(1.92e-15)


@pytest.mark.parametrize("lines, message", [
    ([_sweep_line(), "SIZING done"], "sweep rows missing: vdd 0.5 inv_1"),
    ([_sweep_line(), _sweep_line(copy="inv_1"), "SIZING vdd=0.5 copy=n1p2 wn=0.6", "SIZING done"], "garbled sweep line"),
    ([_sweep_line(tplh=""), _sweep_line(copy="inv_1"), "SIZING done"], "the measure tplh is missing"),
    ([_sweep_line(), _sweep_line(copy="inv_1")], "ends before the bench's last line"),
    ([_sweep_line(), _sweep_line(), _sweep_line(copy="inv_1"), "SIZING done"], "measured twice"),
    ([_sweep_line(tphl="-1e-9"), _sweep_line(copy="inv_1"), "SIZING done"], "a delay is not positive"),
    ([_sweep_line(q=(0.0, -0.95, -0.5)), _sweep_line(copy="inv_1"), "SIZING done"], "does not return"),
    ([_sweep_line(q=(0.0, 0.95, 0.0)), _sweep_line(copy="inv_1"), "SIZING done"], "does not rise and fall"),
    ([_sweep_line(), _sweep_line(wn=0.65), _sweep_line(copy="inv_1"), "SIZING done"], "does not sweep"),
])
def test_buf_2_sweep_fails_on_a_broken_log(lines, message):
    run = _buf_2()
    with pytest.raises(run.SizingError, match=message):
        run.parse_sweep("\n".join(lines), SMALL)


def _edges(run, mean, cin):
    return run.Edges(mean, mean, cin, cin)


def test_buf_2_input_capacitance_limit_either_side():
    run = _buf_2()
    limit = 1.9e-15 * (1 + run.CIN_RESOLUTION)
    reference = {(0.5, 0.6, 0.8): _edges(run, 8e-8, 1.9e-15), (0.5, 0.7, 0.5): _edges(run, 8e-8, 1.9e-15)}
    at_limit, past = run.Size(1, 2, 0.6, 0.8), run.Size(1, 3, 0.7, 0.5)
    buffers = {(0.5, at_limit): _edges(run, 8e-8, limit), (0.5, past): _edges(run, 7e-8, limit * (1 + 1e-6))}
    chosen, kept = run.choose(buffers, reference)
    assert chosen == at_limit and kept == [at_limit]
    one_edge = run.Edges(7e-8, 7e-8, 1.8e-15, limit * (1 + 1e-6))
    assert not run.within_limit(one_edge, reference[(0.5, 0.6, 0.8)])
    with pytest.raises(run.SizingError, match="no swept size"):
        run.choose({(0.5, past): buffers[(0.5, past)]}, reference)


@pytest.mark.parametrize("order", [0, 1])
def test_buf_2_choice_takes_the_least_mean_in_either_order(order):
    run = _buf_2()
    fast, slow = run.Size(1, 3, 0.7, 0.5), run.Size(1, 2, 0.6, 0.8)
    reference = {(0.5, 0.7, 0.5): _edges(run, 8e-8, 1.9e-15), (0.5, 0.6, 0.8): _edges(run, 8e-8, 1.9e-15)}
    items = [((0.5, fast), run.Edges(7.0e-8, 8.0e-8, 1.8e-15, 1.8e-15)),
             ((0.5, slow), run.Edges(6.0e-8, 9.1e-8, 1.8e-15, 1.8e-15))]
    buffers = dict(items if order == 0 else items[::-1])
    assert run.choose(buffers, reference)[0] == fast


def _op(up1, down1, up2, down2):
    return {"inv_1": {"up": up1, "down": down1}, "inv_2": {"up": up2, "down": down2}}


def test_inv_2_drive_ratio_either_side_of_the_tolerance():
    run = _buf_2()
    tol = run.DRIVE_TOLERANCE
    edge = {"c": run.drive_ratios(_op(1.0, 1.0, 2 * (1 + tol * (1 - 1e-6)), 2 * (1 - tol * (1 - 1e-6))))}
    assert run.drive_misses(edge) == []
    high = {"c": run.drive_ratios(_op(1.0, 1.0, 2 * (1 + tol) * (1 + 1e-6), 2.0))}
    low = {"c": run.drive_ratios(_op(1.0, 1.0, 2.0, 2 * (1 - tol) * (1 - 1e-6)))}
    assert [m.split()[1] for m in run.drive_misses(high)] == ["up"]
    assert [m.split()[1] for m in run.drive_misses(low)] == ["down"]


def test_tie_levels_either_side_of_ten_percent():
    run = _buf_2()
    good = {"hi": 0.45, "lo": 0.05, "leak": 0.0, "source": 1e-8, "sink": 1e-8}
    assert run.tie_misses({"c": good}, {"c": 0.5}) == []
    assert run.tie_misses({"c": dict(good, hi=0.45 * (1 - 1e-6))}, {"c": 0.5}) == ["c HI at 0.45 V"]
    assert run.tie_misses({"c": dict(good, lo=0.05 * (1 + 1e-6))}, {"c": 0.5}) == ["c LO at 0.05 V"]
    assert run.tie_misses({"c": dict(good, sink=0.0)}, {"c": 0.5})


OP_LOG = """\
DRIVE inv_1 up=5.50867E-08 down=5.47087E-08
DRIVE inv_2 up=1.10173E-07 down=1.09417E-07
TIE hi=0.5 lo=-1.94504E-14 leak=5.20417E-18 source=1.11885E-08 sink=2.15565E-08
OP done
"""


def test_op_log_parses_and_fails_when_broken():
    run = _buf_2()
    op = run.parse_op(OP_LOG, "tt")
    assert run.drive_ratios(op)["up"] == pytest.approx(2.0, rel=1e-4)
    assert op["tie"]["sink"] == pytest.approx(2.15565e-8)
    with pytest.raises(run.SizingError, match="no tie line"):
        run.parse_op(OP_LOG.replace("TIE", "XIE"), "tt")
    with pytest.raises(run.SizingError, match="leak is missing or reads ''"):
        run.parse_op(OP_LOG.replace("leak=5.20417E-18", "leak="), "tt")
    with pytest.raises(run.SizingError, match="garbled line"):
        run.parse_op(OP_LOG.replace("up=5.50867E-08 ", ""), "tt")
    with pytest.raises(run.SizingError, match="ends before"):
        run.parse_op(OP_LOG.replace("OP done", ""), "tt")


def test_plain_log_missing_a_measure_fails():
    run = _buf_2()
    log = "tplh = 7.2e-08\ntphl = 8.0e-08\nq0 = 0\nq1 = -0.95\nq2 = 0\nr0 = 0\nr1 = -0.96\nr2 = 0\n"
    with pytest.raises(run.SizingError, match="did not print qi"):
        run.parse_plain(log, 0.5, "plain")
    buffer, inv_1, integ = run.parse_plain(log + "qi = -9.4e-16\n", 0.5, "plain")
    assert buffer.cin_rise == pytest.approx(1.9e-15) and inv_1[0] == pytest.approx(1.92e-15)


def test_buf_2_generated_decks_state_gmin():
    run = _buf_2()
    from egmull import char
    corner = char.corners(os.path.join(ROOT, char.LIMITS))[0]
    for deck in (run.plain_deck(run.Size(1, 3, 0.7, 0.5), 0.5, "/pdk"), run.op_deck(corner, "/pdk")):
        assert "\n.options gmin=1e-15\n" in deck


def test_tie_gate_on_a_rail_is_found(tmp_path):
    run = _buf_2()
    assert run.gates_on_rails() == []
    railed = tmp_path / "egmull__tie_1.cdl"
    railed.write_text(".subckt egmull__tie_1 HI LO VPWR VGND VPB VNB\n"
                      "XMPH HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                      "XMNL LO VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15\n.ends\n")
    assert run.gates_on_rails(railed) == ["XMPH (VGND)", "XMNL (VPWR)"]


def test_buf_2_schematic_first_stage_is_read():
    run = _buf_2()
    n, p = run.schematic_first_stage()
    assert n and p and all(w <= 0.87 for w in n) and all(w <= 1.24 for w in p)
