import os

import pytest

from conftest import CASES
from egmull.block import tokens
from egmull.block.tokens import TokensError


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# RUN LOGS

def test_clean_log_passes():
    result = tokens.read_log(case("tokens_clean.txt"))
    assert result["failures"] == []
    assert result["handshakes"] == 12
    assert result["cycle_ns"] == pytest.approx(1415.79)


def test_fewer_handshakes_fail():
    result = tokens.read_log(case("tokens_short.txt"))
    assert result["handshakes"] == 9
    assert "9 of 12 handshakes completed" in result["failures"]
    assert any("no end line" in failure for failure in result["failures"])


def test_missing_measure_fails():
    result = tokens.read_log(case("tokens_no_measure.txt"))
    assert result["cycle_ns"] is None
    assert result["failures"] == ["no cycle time: the measure cycle_span did not complete"]


def test_garbled_trace_line_raises():
    with pytest.raises(TokensError, match="garbled trace line"):
        tokens.read_log(case("tokens_garbled.txt"))


def test_unfinished_log_raises():
    with pytest.raises(TokensError, match="did not finish"):
        tokens.read_log(case("tokens_unfinished.txt"))


def test_garbled_cycle_line_raises():
    text = case("tokens_clean.txt").replace("tokens_cycle cycle_ns=1415.79", "tokens_cycle cycle_ns=14o8")
    with pytest.raises(TokensError, match="garbled line"):
        tokens.read_log(text)


def test_two_cycle_lines_raise():
    text = case("tokens_clean.txt").replace("tokens_cycle cycle_ns=1415.79",
                                            "tokens_cycle cycle_ns=1415.79\ntokens_cycle cycle_ns=1.0")
    with pytest.raises(TokensError, match="2 tokens_cycle lines"):
        tokens.read_log(text)


def test_latency_is_read():
    assert tokens.read_log(case("tokens_clean.txt"))["latency_ns"] == pytest.approx(1979.6)


def test_missing_latency_measure_fails():
    text = case("tokens_clean.txt").replace("latency_span        =  1.979602e-06 targ=  3.012000e-06 "
                                            "trig=  1.032398e-06",
                                            "Error: measure  latency_span  trig(TARG) : out of interval")
    text = text.replace("tokens_latency latency_ns=1979.6", "tokens_latency latency_ns=")
    result = tokens.read_log(text)
    assert result["latency_ns"] is None
    assert result["failures"] == ["no latency time: the measure latency_span did not complete"]


def test_no_latency_line_raises():
    with pytest.raises(TokensError, match="0 tokens_latency lines"):
        tokens.read_log(case("tokens_clean.txt").replace("tokens_latency latency_ns=1979.6\n", ""))


def test_one_more_token_than_run_fails():
    result = tokens.read_log(case("tokens_clean.txt"), tokens=13)
    assert "12 of 13 handshakes completed" in result["failures"]


# HAND ESTIMATE

ESTIMATE = """c_rise              =  2.956407e-07 targ=  8.2e-07 trig=  5.2e-07
c_fall              =  2.950436e-07 targ=  5.9e-06 trig=  5.6e-06
i_fall              =  1.419230e-07 targ=  9.6e-07 trig=  8.2e-07
i_rise              =  5.993360e-08 targ=  5.9e-06 trig=  5.9e-06
"""


def test_estimate_formula_by_hand():
    delays = tokens.read_estimate(ESTIMATE)
    # 2 x (295.64 + 295.04) + 59.93 + 141.92 ns
    assert tokens.estimate(delays) == pytest.approx(1383.23, abs=0.01)


def test_estimate_swapped_edges_give_the_same_cycle():
    swapped = ESTIMATE.replace("c_rise", "c_tmp").replace("c_fall", "c_rise").replace("c_tmp", "c_fall")
    assert tokens.estimate(tokens.read_estimate(swapped)) == pytest.approx(
        tokens.estimate(tokens.read_estimate(ESTIMATE)))


@pytest.mark.parametrize("cycle, inside", [(749.0, False), (751.0, True), (1329.0, True), (1331.0, False)])
def test_estimate_band_edges(cycle, inside):
    ratio, ok = tokens.against_estimate(cycle, 1000.0)
    assert ratio == pytest.approx(cycle / 1000.0) and ok is inside


def test_estimate_half_and_double_fail():
    assert not tokens.against_estimate(500.0, 1000.0)[1]
    assert not tokens.against_estimate(2000.0, 1000.0)[1]


def test_estimate_of_no_time_raises():
    with pytest.raises(TokensError):
        tokens.against_estimate(1400.0, 0.0)


def test_estimate_missing_measure_raises():
    with pytest.raises(TokensError, match="i_rise missing"):
        tokens.read_estimate(ESTIMATE.replace("i_rise", "i_late"))


def test_estimate_negative_delay_raises():
    with pytest.raises(TokensError, match="no delay"):
        tokens.read_estimate(ESTIMATE.replace("1.419230e-07", "-1.419230e-07"))


# PENDING ROWS

def result(failures, cycle=1400.0, latency=1900.0):
    return {"handshakes": 12, "cycle_ns": cycle, "latency_ns": latency, "failures": failures}


def test_verdicts_listed_and_unlisted(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("block:tokens:ss_n40C_0v50   a listed miss\n")
    lines, ok = tokens.verdicts({"ss_n40C_0v50": result(["7 of 12 handshakes completed"])}, str(pending))
    assert ok and "listed miss" in lines[0]
    lines, ok = tokens.verdicts({"tt_025C_0v50": result(["7 of 12 handshakes completed"])}, str(pending))
    assert not ok and "FAIL" in lines[0]
    lines, ok = tokens.verdicts({"ss_n40C_0v50": result([])}, str(pending))
    assert not ok and "still listed" in lines[0]
    lines, ok = tokens.verdicts({"tt_025C_0v50": result([])}, str(pending))
    assert ok and lines[0].endswith("pass")


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(OSError):
        tokens.verdicts({"tt_025C_0v50": result([])}, str(tmp_path / "none"))


# CORNERS AND THE EXTRACTED BLOCK

def test_corner_names():
    assert tokens.corner_parts("ss_n40C_0v50") == ("ss", -40, 0.5)
    assert tokens.corner_parts("tt_025C_1v80") == ("tt", 25, 1.8)
    with pytest.raises(TokensError):
        tokens.corner_parts("nokit_tt")
    with pytest.raises(TokensError, match="no stage delay"):
        tokens.times("fs_125C_0v50")


BLOCK = """* a block as Magic writes it
.subckt egmull__c2r_1 A B R Y VGND VPWR VPB VNB a_1#
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt egmull__c2_1 A B Y VGND VPWR VPB VNB a_1#
.ends
.subckt egmull__inv_1 A Y VGND VPWR VPB VNB
.ends
.subckt egmull__inv_2 Y A VGND VPWR VPB VNB
.ends
.subckt egmull__buf_2 A Y VGND VPWR VPB VNB a_9#
.ends
.subckt egmull__tie_1 LO HI VGND VPWR VPB VNB
.ends
.subckt egmull_pipeline in_ack in_req out_ack out_req reset VGND VPWR
Xc3 in_req c3/B reset c3/Y VGND VPWR VPWR VGND c3/a_1# egmull__c2r_1
Xc0 c1/Y c0/B reset c0/Y VGND VPWR VPWR VGND c0/a_1#
+ egmull__c2r_1
Xc1 c2/Y c1/B reset c1/Y VGND VPWR VPWR VGND c1/a_1# egmull__c2r_1
Xc2 c3/Y c2/B reset c2/Y VGND VPWR VPWR VGND c2/a_1# egmull__c2r_1
Xc9 t/LO t/LO c9/Y VGND VPWR VPWR VGND c9/a_1# egmull__c2_1
Xi0 out_ack c0/B VGND VPWR VPWR VGND egmull__inv_1
Xi3 c0/Y c1/B VGND VPWR VPWR VGND egmull__inv_1
Xi4 t/LO i4/Y VGND VPWR VPWR VGND egmull__inv_1
Xt t/LO t/HI VGND VPWR VPWR VGND egmull__tie_1
Xo out_req c1/B VGND VPWR VPWR VGND egmull__inv_2
Xb c3/Y in_ack VGND VPWR VPWR VGND b/a_9# egmull__buf_2
C0 c2/Y VGND 1.2f
.ends
"""


def test_stage_nets_follow_the_chain():
    ports, chain = tokens.stage_nets(BLOCK)
    assert ports == ["in_ack", "in_req", "out_ack", "out_req", "reset", "VGND", "VPWR"]
    assert chain == ["c3/Y", "c2/Y", "c1/Y", "c0/Y"]


def test_spare_stage_cell_off_the_chain_is_ignored():
    spare = BLOCK.replace("Xi4 t/LO i4/Y VGND VPWR VPWR VGND egmull__inv_1",
                          "Xc8 t/LO t/LO reset c8/Y VGND VPWR VPWR VGND c8/a_1# egmull__c2r_1")
    assert tokens.stage_nets(spare)[1] == ["c3/Y", "c2/Y", "c1/Y", "c0/Y"]


def test_setup_starts_from_the_reset_port(tmp_path):
    netlist = tmp_path / "pipeline.spice"
    netlist.write_text(BLOCK)
    text = tokens.setup_text("tt_025C_0v50", str(netlist))
    assert ".ic" not in text
    assert "XDUT in_ack in_req out_ack out_req reset vgnd vpwr egmull_pipeline" in text.splitlines()
    assert '"+reset_ns=1400"' in text


@pytest.mark.parametrize("old, new, message", [
    ("Xc1 c2/Y", "Xc1 c7/Y", "0 egmull__c2r_1 take c2/Y"),
    ("Xi4 t/LO i4/Y VGND VPWR VPWR VGND egmull__inv_1",
     "Xc8 c2/Y t/LO reset c8/Y VGND VPWR VPWR VGND c8/a_1# egmull__c2r_1", "2 egmull__c2r_1 take c2/Y"),
    ("Xc1 c2/Y c1/B reset", "Xc1 c2/Y c1/B t/LO", "has R on t/LO, not on the reset port"),
    ("in_ack in_req out_ack out_req reset VGND", "in_ack in_req out_ack out_req VGND", "no port reset"),
    ("in_ack in_req out_ack out_req reset VGND", "in_ack in_req out_req reset VGND", "no port out_ack"),
    ("egmull_pipeline", "other_block", "no subcircuit egmull_pipeline"),
    ("Xb c3/Y in_ack", "Xb c2/Y in_ack", "in_ack is not stage 1's output c3/Y through a buf_2"),
    ("Xo out_req c1/B", "Xo out_req c0/Y", "out_req is not stage 4's output c0/Y through an inv_1 and an inv_2"),
    ("Xo out_req c1/B VGND VPWR VPWR VGND egmull__inv_2", "Xo c1/B out_req VGND VPWR VPWR VGND egmull__buf_2",
     "out_req is not stage 4's output"),
    ("Xt t/LO t/HI VGND VPWR VPWR VGND egmull__tie_1", "Xt t/LO t/HI VGND VPWR VPWR VGND egmull__tie_2",
     "uses egmull__tie_2, which the netlist does not define")])
def test_stage_nets_broken_block_fails(old, new, message):
    with pytest.raises(TokensError, match=message):
        tokens.stage_nets(BLOCK.replace(old, new))
