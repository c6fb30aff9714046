#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

RUN = os.path.join("build", "run", "tie_1_forms")
CORNERS = (("tt", 25, 0.5), ("ss", -40, 0.5), ("sf", -40, 0.5), ("fs", 125, 0.5), ("tt", 25, 1.8))
FORMS = {
    "diode": """XD1 tg tg 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XD2 hi tg vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XD3 lo hi 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15""",
    "cross": """XC1 hi lo vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XC2 lo hi 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XC3 lo lo 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15""",
}
STARTS = {"powerup": "", "wrong": ".ic v(hi)=0 v(lo)={vdd}"}
LO_MEASURE = {"powerup": "meas tran lo_result max v(lo)",                # LO's bump while the supply rises
              "wrong": "meas tran lo_result when v(lo)=$&low fall=1"}  # LO's fall to 10 % from VPWR
RESULT = re.compile(r"^TIE (\S+) (\S+) up=(\S+) lo=(\S+) stop=(\S+)$", re.MULTILINE)


def deck(process, temp, vdd, form, start):
    supply = "DC {vdd} PWL(0 0 100p {vdd})" if start == "powerup" else "{vdd}"
    return f"""* tie_1 {form} form, {start}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
.options gmin=1e-15
.param vdd={vdd}
VPWR vpwr 0 {supply}
{FORMS[form]}
Chi hi 0 20f
Clo lo 0 20f
{STARTS[start]}

.control
set num_threads=1
let high = {0.9 * vdd}
let low = {0.1 * vdd}
tran 1n 100m 0 10u uic
meas tran up when v(hi)=$&high rise=1
let stop = 4*up
let tmax = up/50
set stop = "$&stop"
set tmax = "$&tmax"
destroy all
tran 1p $stop 0 $tmax uic
meas tran up when v(hi)=$&high rise=1
let lo_result = -1
{LO_MEASURE[start]}
echo "TIE {form} {start} up=$&up lo=$&lo_result stop=$stop"
quit
.endc
.end
"""


def run(case):
    process, temp, vdd, form, start = case
    folder = os.path.join(RUN, f"{process}_{temp}_{vdd}_{form}_{start}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck(process, temp, vdd, form, start))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = RESULT.search(done.stdout)
    if done.returncode or not found:
        raise SystemExit(f"{folder}: ngspice gave no result (exit {done.returncode})")
    return case, float(found.group(3)), float(found.group(4)), float(found.group(5))


def main():
    cases = [(p, t, v, form, start) for p, t, v in CORNERS for form in FORMS for start in STARTS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, cases))
    print("| corner | form | start | HI to 90 % | LO's peak (power-up) or fall to 10 % (wrong rails) |")
    print("|---|---|---|---|---|")
    for (process, temp, vdd, form, start), up, lo, stop in results:
        if start == "powerup":
            low = f"{lo / vdd * 100:.3g} % of the supply"
        elif lo < 0:
            low = f"not within {stop * 1e9:.4g} ns"
        else:
            low = f"{lo * 1e9:.4g} ns"
        print(f"| {process} {temp} C {vdd} V | {form} | {start} | {up * 1e9:.4g} ns | {low} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
