import argparse
import glob
import multiprocessing
import os
import shutil
import subprocess
import sys

# a dropped spacing rule on a case, as a drawn fault would leave the model,
# and the cells that a planted fault builds again under its patch
DRAWS = [("tests/cases/egmull__mutexcase_1.cdl", ("poly.2",), None)]
PATCHED = [("cells/egmull__c2_1/egmull__c2_1.cdl", (), "tests/faults/c2_1_keeper_cut.patch")]
RUN_DIR = os.path.join("build", "run", "solvetimes")
HALF = 0.5
BEGIN = "<!-- solver times: written by python3 -m egmull.solvetimes -->"
END = "<!-- end of solver times -->"


def patched_copy(path, patch):
    """The CDL at path as the patch leaves it, in a copy under RUN_DIR."""
    name = os.path.basename(patch).removesuffix(".patch")
    top = os.path.join(RUN_DIR, name)
    shutil.rmtree(top, ignore_errors=True)
    os.makedirs(os.path.join(top, os.path.dirname(path)))
    shutil.copy(path, os.path.join(top, path))
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.abspath(patch)], cwd=top, check=True)
    return os.path.join(top, path)


def change(drop, patch):
    if patch:
        return "patch " + os.path.basename(patch).removesuffix(".patch")
    return ", ".join(f"{rule} dropped" for rule in drop) or "-"


def run_one(job):
    path, drop, patch = job
    from . import cdl, place, route, solve
    solve.RECORDS.clear()
    cell = cdl.read(patched_copy(path, patch) if patch else path)
    error = ""
    try:
        route.route(place.place(cell), cell.ports, drop_rules=drop)
    except (solve.SolveError, route.RouteError, place.PlaceError) as e:
        error = str(e)
    return path, change(drop, patch), list(solve.RECORDS), error


def flag(time, limit, status):
    if status != "OPTIMAL" and status != "INFEASIBLE":
        return "undecided"
    if time > HALF * limit:
        return "over half"
    return ""


def worst(records):
    """The record that uses the largest share of its limit."""
    if not records:
        raise ValueError("no solve was recorded")
    return max(records, key=lambda r: r[3] / r[4])


def table(results):
    out = ["| case | change | solves | largest share (stage) | deterministic time / limit | status | flag |",
           "|---|---|---|---|---|---|---|"]
    for path, changed, records, error in results:
        name = os.path.basename(path).removesuffix(".cdl")
        cell, stage, status, time, limit = worst(records)
        last = records[-1]
        if error:
            cell, stage, status, time, limit = last
        out.append(f"| {name} | {changed} | {len(records)} | {time / limit:.0%} ({stage}) "
                   f"| {time:.2f} / {limit:.0f} | {status} | {flag(time, limit, status)} |")
    return out


def solves(results):
    out = ["| case | change | stage | status | deterministic time / limit | share |",
           "|---|---|---|---|---|---|"]
    for path, changed, records, error in results:
        name = os.path.basename(path).removesuffix(".cdl")
        for cell, stage, status, time, limit in records:
            out.append(f"| {name} | {changed} | {stage} | {status} | {time:.2f} / {limit:.0f} "
                       f"| {time / limit:.0%} |")
    return out


def jobs():
    cells = sorted(glob.glob("cells/*/*.cdl"))
    cases = sorted(glob.glob("tests/cases/egmull__*.cdl"))
    if not cells:
        raise SystemExit("solvetimes: no cells/*/*.cdl (run from the project's root)")
    return [(p, (), None) for p in cells + cases] + DRAWS + PATCHED


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m egmull.solvetimes",
        description="Place and route every cell and every CDL case of tests/cases, one process each, "
                    "and print each CP-SAT solve's deterministic time against its limit as markdown.")
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--into", help="replace the marked section of this markdown file")
    args = ap.parse_args(argv)
    with multiprocessing.Pool(args.j) as pool:
        results = pool.map(run_one, jobs(), chunksize=1)
    text = "\n".join(table(results) + [""] + solves(results))
    if args.into:
        replace_section(args.into, text)
    else:
        print(text)
    return 0


def replace_section(path, body):
    with open(path) as f:
        text = f.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SystemExit(f"{path}: needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    with open(path, "w") as f:
        f.write(f"{head}{BEGIN}\n{body}\n{END}{tail}")


if __name__ == "__main__":
    sys.exit(main())
