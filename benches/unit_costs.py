#!/usr/bin/env python3
import datetime
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
RUN_DIR = REPO / "build" / "run" / "unit_costs"
REPORT = REPO / "reports" / "unit-costs-ngspice.md"
LOAD_REPEATS = 2
TRAN_REPEATS = 5

# (name, model corner, temperature C, supply V): the specification's five corners
CORNERS = (
    ("tt_25c_0v5", "tt", 25, 0.5),
    ("ss_m40c_0v5", "ss", -40, 0.5),
    ("tt_25c_1v8", "tt", 25, 1.8),
    ("sf_m40c_0v5", "sf", -40, 0.5),
    ("fs_125c_0v5", "fs", 125, 0.5),
)

INVERTER = """\
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
.options gmin=1e-15
.param vsup={vdd} tdel=2n tpw=20n tper=45n
VPWR vpwr 0 {{vsup}}
VA a 0 PULSE(0 {{vsup}} {{tdel}} 100p 100p {{tpw}} {{tper}})
XMN y a 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 W=1.24 L=0.15
CL y 0 20f
"""

OP_DECK = "* model-load cost: op of one inverter\n" + INVERTER + """\
.control
set num_threads=1
op
quit
.endc
.end
"""

# Each timed step sits between two `shell date` marks; the first tran after a
# load or reset also carries the circuit setup, so it is reported on its own.
TRAN_STEPS = [("tran18_first", "tran 20p 45n 0 20p")]
TRAN_STEPS += [(f"tran18_{i}", "tran 20p 45n 0 20p") for i in range(TRAN_REPEATS)]
TRAN_STEPS += [("reset", "alterparam vsup=0.5\nalterparam tdel=50n\nalterparam tpw=2u\n"
                         "alterparam tper=4u\nreset")]
TRAN_STEPS += [("tran05_first", "tran 20p 4u 0 5n")]
TRAN_STEPS += [(f"tran05_{i}", "tran 20p 4u 0 5n") for i in range(TRAN_REPEATS)]
TRAN_STEPS += [("tran05_unscaled", "tran 20p 4u 0 20p")]
TRAN_ROWS = (
    ("1.8 V, `tran 20p 45n 0 20p`", "tran18"),
    ("0.5 V, `tran 20p 4u 0 5n`", "tran05"),
)


def tran_deck(pdk):
    lines = ["* transient cost inside a loaded process",
             INVERTER.format(pdk=pdk, corner="tt", temp=25, vdd=1.8).rstrip(),
             ".control", "set num_threads=1", "shell date +MARK_loaded_%s.%N"]
    for name, cmd in TRAN_STEPS:
        lines += [cmd, f"shell date +MARK_{name}_%s.%N"]
        if name.startswith("tran") and not name[-1].isdigit():
            lines += ["let npts = length(time)", f'echo "POINTS {name} $&npts"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def machine():
    model = "unknown CPU"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return f"{os.cpu_count()}-core machine ({model})"


def ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else "unknown"


def start(deck, log_name):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = open(RUN_DIR / log_name, "w")
    proc = subprocess.Popen(["ngspice", "-b", deck], cwd=RUN_DIR, stdout=log,
                            stderr=subprocess.STDOUT, env=env)
    return proc, log


def finish(proc, log, t0):
    """Reap the process; return (wall seconds, CPU seconds user + system)."""
    _, status, usage = os.wait4(proc.pid, 0)
    wall = time.perf_counter() - t0
    proc.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    if proc.returncode != 0:
        sys.exit(f"ngspice failed on {log.name} (rc {proc.returncode})")
    return wall, usage.ru_utime + usage.ru_stime


def timed_run(deck, log_name):
    t0 = time.perf_counter()
    proc, log = start(deck, log_name)
    return finish(proc, log, t0)


def measure_loads():
    loads = {}
    for name, *_ in CORNERS:
        loads[name] = [timed_run(f"op_{name}.sp", f"op_{name}_{i}.log")
                       for i in range(LOAD_REPEATS)]
    return loads


def measure_pair():
    """Two tt loads started together; each is reaped as it ends, whichever is first."""
    t0 = time.perf_counter()
    pair = {}
    for i in range(2):
        proc, log = start("op_tt_25c_0v5.sp", f"op_pair_{i}.log")
        pair[proc.pid] = (i, proc, log)
    result = [None, None]
    while pair:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in pair:
            continue
        i, proc, log = pair.pop(pid)
        result[i] = (time.perf_counter() - t0, usage.ru_utime + usage.ru_stime)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            sys.exit(f"ngspice failed on {log.name}")
        proc.returncode = 0
    return result, time.perf_counter() - t0


def measure_tran():
    t_start = time.time()
    wall, _ = timed_run("tran_cost.sp", "tran_cost.log")
    log = (RUN_DIR / "tran_cost.log").read_text(errors="replace")
    marks = {m.group(1): float(m.group(2))
             for m in re.finditer(r"MARK_(\w+?)_(\d+\.\d+)", log)}
    missing = [n for n, _ in TRAN_STEPS if n not in marks] + \
              (["loaded"] if "loaded" not in marks else [])
    if missing:
        sys.exit(f"tran_cost.log lacks marks {missing}")
    order = ["loaded"] + [n for n, _ in TRAN_STEPS]
    steps = {b: marks[b] - marks[a] for a, b in zip(order, order[1:])}
    points = {m.group(1): int(float(m.group(2)))
              for m in re.finditer(r"POINTS (\w+) (\S+)", log)}
    return steps, points, marks["loaded"] - t_start, wall


def write_report(loads, pair, pair_span, steps, points, load_in_tran, tran_wall,
                 started, elapsed, loadavg, version):
    ms = lambda s: f"{s * 1e3:.0f} ms"
    sec = lambda s: f"{s:.2f} s"
    out = []
    w = out.append
    w("# ngspice unit costs (sky130A, one inverter)\n")
    w(f"Generated by `python3 benches/unit_costs.py` (rerun it rather than edit this file); run {started:%Y-%m-%d %H:%M} UTC, ngspice {version}, "
      f"{machine()}, one ngspice thread per process (`set num_threads=1`, OMP_NUM_THREADS=1). "
      f"Load average (1 min) at start {loadavg[0]:.2f}, at end {loadavg[1]:.2f}; the machine "
      f"is shared, so single figures carry noise. Whole script: {elapsed:.0f} s.\n")
    w("Circuit: one inverter (nfet_01v8_lvt W 0.6, pfet_01v8 W 1.24, L 0.15 um), 20 fF load, "
      "models from the sky130A combined library "
      "(`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), with the kit's ngspice init "
      "(`ngbehavior=hsa`, `ng_nomodcheck`) as `.spiceinit` in the run folder.\n")

    w("## Model load: `.op` of one inverter, one process\n")
    w("Wall time of the whole `ngspice -b` process, and its CPU time (user + system, "
      "from `wait4`) in brackets; the `.op` itself is well under a millisecond, so this "
      "is the cost of reading and setting up the models.\n")
    runs = " | ".join(f"run {i + 1}" for i in range(LOAD_REPEATS))
    w(f"| Corner | Model section | Temp | VDD | {runs} |")
    w("|---|---|---|---|" + "---|" * LOAD_REPEATS)
    for name, corner, temp, vdd in CORNERS:
        w(f"| {name} | {corner} | {temp} C | {vdd} V | "
          + " | ".join(f"{sec(t)} ({sec(c)})" for t, c in loads[name]) + " |")
    w("")
    walls = [t for runs_ in loads.values() for t, _ in runs_]
    cpus = [c for runs_ in loads.values() for _, c in runs_]
    w(f"Median over all {len(walls)} loads: {sec(statistics.median(walls))} wall "
      f"(range {sec(min(walls))} to {sec(max(walls))}), "
      f"{sec(statistics.median(cpus))} CPU."
      + (" CPU time tracks wall time, so the spread comes from the speed of the host "
         "at the time, not from waiting for a free core."
         if statistics.median(c / t for t, c in zip(walls, cpus)) > 0.95 else "")
      + "\n")

    w("## Two processes at once (tt, 25 C, 0.5 V)\n")
    w("| Process 1 | Process 2 | Both done after |")
    w("|---|---|---|")
    w(f"| {sec(pair[0][0])} ({sec(pair[0][1])}) | {sec(pair[1][0])} ({sec(pair[1][1])}) "
      f"| {sec(pair_span)} |\n")
    single = statistics.median(t for t, _ in loads["tt_25c_0v5"])
    w(f"Against {sec(single)} for one process alone (median of the tt_25c_0v5 runs "
      f"above), the slower of the two takes {max(t for t, _ in pair) / single:.2f} times "
      "the single wall time.\n")

    w("## One transient inside a loaded process (tt, 25 C)\n")
    w("Time between `shell date` marks in `.control` around each `tran` (each interval "
      "also holds one `date` fork, about a millisecond). The first `tran` after a load or "
      "`reset` also sets the circuit up; the repeats are the steady cost.\n")
    w(f"| Supply, command | Time points | First | Median of {TRAN_REPEATS} repeats |")
    w("|---|---|---|---|")
    for label, key in TRAN_ROWS:
        reps = [steps[f"{key}_{i}"] for i in range(TRAN_REPEATS)]
        w(f"| {label} | {points.get(key + '_first', '?')} | {ms(steps[key + '_first'])} "
          f"| {ms(statistics.median(reps))} |")
    w(f"| 0.5 V, `tran 20p 4u 0 20p` (TMAX not scaled) | "
      f"{points.get('tran05_unscaled', '?')} | {ms(steps['tran05_unscaled'])} | (not repeated) |")
    w("")
    w(f"`alterparam` (supply and pulse timing) plus `reset`: {ms(steps['reset'])}. "
      f"Model load in this process: {sec(load_in_tran)} (start to first mark); "
      f"whole process {sec(tran_wall)}.\n")
    med = {key: statistics.median(steps[f"{key}_{i}"] for i in range(TRAN_REPEATS))
           for _, key in TRAN_ROWS}
    w(f"With TMAX scaled to the supply the 0.5 V transient (4 us, edges of tens of ns) "
      f"costs {ms(med['tran05'])}, against {ms(med['tran18'])} for the 1.8 V one; left at "
      f"the 1.8 V step of 20 ps it costs {steps['tran05_unscaled'] / med['tran05']:.0f} "
      "times more.\n")

    w("## Reading\n")
    w("A bench process pays the model load once; each further point inside it "
      "(`alterparam` + `reset` + `tran`) costs tens of milliseconds. Sweeps therefore "
      "belong in one process per corner, not one process per point.\n")
    w("## Not measured\n")
    w("Loads with `ng_nomodcheck` off, more than two processes at once, extracted "
      "netlists, and transients at corners other than tt.\n")
    REPORT.write_text("\n".join(out))


def main():
    """Measure ngspice unit costs for the egmull benches; write reports/unit-costs-ngspice.md.

    1. Model load: wall time of `ngspice -b` on an `.op` of one inverter, one
       process, one thread, at the five corners of the specification.
    2. The same at tt, two processes started together.
    3. One transient of the inverter inside an already-loaded process, TMAX
       scaled to the supply, timed between `shell date` marks in .control.
    Decks run in build/run/unit_costs/ with $PDK_ROOT filled in there.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        sys.exit("PDK_ROOT must point at a tree holding sky130A")
    started = datetime.datetime.now(datetime.timezone.utc)
    load_start = os.getloadavg()[0]
    t0 = time.perf_counter()
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    spinit = Path(pdk, "sky130A", "libs.tech", "ngspice", "spinit").read_text()
    (RUN_DIR / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    for name, corner, temp, vdd in CORNERS:
        (RUN_DIR / f"op_{name}.sp").write_text(
            OP_DECK.format(pdk=pdk, corner=corner, temp=temp, vdd=vdd))
    (RUN_DIR / "tran_cost.sp").write_text(tran_deck(pdk))

    loads = measure_loads()
    pair, pair_span = measure_pair()
    steps, points, load_in_tran, tran_wall = measure_tran()
    elapsed = time.perf_counter() - t0
    write_report(loads, pair, pair_span, steps, points, load_in_tran, tran_wall,
                 started, elapsed, (load_start, os.getloadavg()[0]), ngspice_version())
    print(f"wrote {REPORT.relative_to(REPO)} in {elapsed:.0f} s")


if __name__ == "__main__":
    main()
