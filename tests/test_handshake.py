import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from egmull.block import handshake
from egmull.block.handshake import TraceError

SOURCES = ["verilog/egmull__c2_1.v", "verilog/egmull__c2r_1.v", "verilog/egmull__inv_1.v", "verilog/egmull__inv_2.v",
           "verilog/egmull__buf_2.v", "verilog/egmull__tie_1.v", "block/pipeline.v",
           "block/bundled_data.v", "block/handshake_env.v", "block/tb_pipeline.v"]
PATCH = os.path.join(ROOT, "tests", "faults", "pipeline_ack3_own_stage.patch")
TOKENS = 12      # the env's defaults
STALL_AT = 4
STALL_NS = 200.0


def case_lines(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read().splitlines()


def failures_of(name, tokens=4):
    return handshake.check(handshake.parse(case_lines(name)), tokens)


def run_bench(root, folder, extra_sources=()):
    """stdout of the testbench built from the sources under root."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    image = os.path.join(folder, "tb_pipeline.vvp")
    sources = [os.path.join(root, source) for source in SOURCES] + list(extra_sources)
    missing = [source for source in sources if not os.path.exists(source)]
    assert not missing, f"testbench sources missing: {' '.join(missing)}"
    built = subprocess.run(["iverilog", "-o", image, *sources], capture_output=True, text=True)
    assert built.returncode == 0, f"iverilog failed: {built.stderr.strip()}"
    run = subprocess.run(["vvp", "-n", image], cwd=folder, check=True, capture_output=True, text=True)
    return run.stdout


# HAND-WRITTEN TRACES

def test_clean_trace_passes_and_other_lines_are_ignored():
    assert failures_of("handshake_clean.txt") == []


@pytest.mark.parametrize("name, message", [
    ("handshake_lost.txt", "tokens lost, sent and never received: 3"),
    ("handshake_duplicated.txt", "token 2 duplicated: received 2 times"),
    ("handshake_reordered.txt", "tokens received out of order: 1 2 4 3"),
    ("handshake_hang.txt", "line 4: hang, the event limit was passed after 161 events")])
def test_faulty_trace_fails_with_its_message(name, message):
    assert message in failures_of(name)


def test_trace_without_end_line_is_a_hang():
    lines = [line for line in case_lines("handshake_clean.txt") if not line.startswith("HS end")]
    assert handshake.check(handshake.parse(lines), 4) == ["no end line, so the run hung or stopped early"]


def test_error_line_fails_the_trace():
    lines = case_lines("handshake_clean.txt")
    lines.insert(4, "HS error out_req fell before out_ack rose 3.000")
    assert handshake.check(handshake.parse(lines), 4) == [
        "line 5: the env saw a protocol error: out_req fell before out_ack rose"]


def test_wrong_token_count_fails():
    failures = failures_of("handshake_clean.txt", tokens=5)
    assert "tokens never sent: 5" in failures
    assert "line 10: end line counts sent=4 received=4, expected 5 each" in failures


def test_garbled_line_raises_with_its_line_number():
    with pytest.raises(TraceError, match="^line 4: garbled trace line: HS recv 2 eighty-five"):
        handshake.parse(case_lines("handshake_garbled.txt"))


def test_command_line_pass_and_fail():
    command = [sys.executable, "-m", "egmull.block.handshake", "check"]
    clean = subprocess.run(command + [os.path.join(CASES, "handshake_clean.txt"), "--tokens", "4"],
                           cwd=ROOT, capture_output=True, text=True)
    assert (clean.returncode, clean.stdout) == (0, "PASS\n")
    for name in ("handshake_lost.txt", "handshake_garbled.txt", "no_such_trace.txt"):
        failed = subprocess.run(command + [os.path.join(CASES, name), "--tokens", "4"],
                                cwd=ROOT, capture_output=True, text=True)
        assert failed.returncode == 1 and failed.stdout and "PASS" not in failed.stdout


# ICARUS RUNS

def test_bench_passes_and_blocks_the_sender_during_the_stall(tmp_path):
    trace = handshake.parse(run_bench(ROOT, tmp_path).splitlines())
    assert handshake.check(trace, TOKENS) == []

    # A four-phase Muller pipeline holds one token per two stages, because every
    # token needs an empty stage behind it for its return to zero. While token 4
    # waits in stage 4 for out_ack, stage 3 is empty, token 5 is held in stage 2,
    # stage 1 is empty, and token 6 is requested but never acknowledged. Exactly
    # tokens 5 and 6 must therefore be sent between the receives of tokens 4 and 5.
    events = [(kind, fields) for kind, fields, _ in trace if kind in ("send", "recv")]
    receive_at = {fields["token"]: index for index, (kind, fields) in enumerate(events) if kind == "recv"}
    held, released = receive_at[STALL_AT], receive_at[STALL_AT + 1]
    between = [fields["token"] for kind, fields in events[held + 1:released] if kind == "send"]
    assert between == [STALL_AT + 1, STALL_AT + 2]
    assert events[released][1]["time"] - events[held][1]["time"] >= STALL_NS


def test_event_limit_ends_the_run_with_a_hang_line(tmp_path):
    limit = tmp_path / "short_limit.v"
    limit.write_text("module short_limit;\n  defparam tb_pipeline.env.MAX_EVENTS = 20;\nendmodule\n")
    trace = handshake.parse(run_bench(ROOT, tmp_path, [str(limit)]).splitlines())
    assert trace[-1][0] == "hang" and trace[-1][1]["events"] == 21
    assert any("hang" in failure for failure in handshake.check(trace, TOKENS))


def test_patch_says_it_is_a_deliberate_test_bug():
    assert open(PATCH).readline().startswith("Deliberate test bug")


def test_ack3_on_its_own_stage_loses_tokens(tmp_path):
    copy = tmp_path / "bench"
    for folder in ("block", "verilog"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=copy, check=True)
    assert "ack3 (.A(r3)," in (copy / "block" / "pipeline.v").read_text()

    failures = handshake.check(handshake.parse(run_bench(str(copy), tmp_path).splitlines()), TOKENS)
    assert "tokens lost, sent and never received: 5 6 7 8 9 10 11 12" in failures
    assert "no end line, so the run hung or stopped early" in failures
