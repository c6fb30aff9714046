import os
import shutil

import pytest

from conftest import CASES
from egmull import kitcmp


def figures(scale=1.0):
    return {"delay_rise": 2e-10 * scale, "delay_fall": 1e-10 * scale, "slew_rise": 2e-10, "slew_fall": 1e-10,
            "energy_rise": 1e-14, "energy_fall": -1e-15, "leakage": 3e-10}


def results(kit_entry):
    cells = {"egmull__inv_1": {"figures": figures()}, "sky130_fd_sc_hd__inv_1": kit_entry,
             "egmull__c2_1": {"figures": figures(2)}, "sky130_fd_sc_hd__maj3_1": {"figures": figures(3)}}
    return [{"corner": "tt_025C_0v50", "vdd": 0.5, "temp": 25.0, "load": 2e-14,
             "transitions": {"rise": 1.5e-7, "fall": 1.2e-7}, "cells": cells}]


AREAS = {"egmull__inv_1": 7.5072, "sky130_fd_sc_hd__inv_1": 3.7536, "egmull__c2_1": 16.8912,
         "sky130_fd_sc_hd__maj3_1": 10.0096}


def test_report_lists_every_cell_with_its_figures():
    text = kitcmp.report(results({"figures": figures()}), AREAS, "python3 -m egmull.kitcmp", "2026-12-21", "45")
    assert "| egmull__inv_1 | 7.507 | 0.2 | 0.1 |" in text
    assert "| sky130_fd_sc_hd__maj3_1 | 10.010 | 0.6 | 0.3 |" in text
    assert "did not switch" not in text


def test_cell_that_does_not_switch_is_reported_with_the_time_waited():
    entry = {"error": "tt_025C_0v50 point 3 (...): the measure d is missing", "waited": 6e-5}
    text = kitcmp.report(results(entry), AREAS, "python3 -m egmull.kitcmp", "2026-12-21", "45")
    assert "| sky130_fd_sc_hd__inv_1 | 3.754 | does not switch within 60 us |" in text
    assert "sky130_fd_sc_hd__inv_1 at tt_025C_0v50: tt_025C_0v50 point 3" in text


@pytest.mark.parametrize("first, second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_summary_keeps_the_slower_side_state(first, second):
    arc = {"output_edge": "rise", "delay": [[first]], "slew": [[1e-9]], "energy": [[1e-15]]}
    other = {"output_edge": "rise", "delay": [[second]], "slew": [[2e-9]], "energy": [[2e-15]]}
    data = {"arcs": [arc, other], "leakage": [{"power": 1e-12}, {"power": 3e-12}]}
    result = kitcmp.summary(data, 0.5)
    assert result["delay_rise"] == 3e-9
    assert result["leakage"] == pytest.approx(2e-12)


def test_kit_netlist_with_a_missing_port_fails(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(os.path.join(CASES, "kitcmp_maj3_missing_c.spice"), extracted / "sky130_fd_sc_hd__maj3_1.spice")
    with pytest.raises(kitcmp.CompareError, match="has ports A B VGND VNB VPB VPWR X"):
        kitcmp.kit_subject("sky130_fd_sc_hd__maj3_1", {"C": "X"}, "k1", build=str(tmp_path))
