"""The project's own small readers: the package check, the CI time lines and
the sizing bench's log parser."""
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


def _sizing_runner():
    spec = importlib.util.spec_from_file_location("run_sizing_inv_1", os.path.join(ROOT, "benches", "run_sizing_inv_1.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_sizing_parser_fails_on_a_short_log():
    run = _sizing_runner()
    with pytest.raises(SystemExit, match="sweep rows missing"):
        run.parse_sweep("SIZING vdd=1.8 wn=0.6 wp=1.6 tphl=8.5e-11 tplh=9.7e-11\n")
    with pytest.raises(SystemExit, match="did not print tphl and tplh"):
        run.parse_plain("tphl = 8.5e-11\n")
    assert run.parse_plain("tphl = 8.5e-11\ntplh = 9.7e-11\n") == (8.5e-11, 9.7e-11)
