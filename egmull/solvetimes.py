import argparse
import glob
import multiprocessing
import os
import sys

# a dropped spacing rule on a case, as a drawn fault would leave the model
DRAWS = [("tests/cases/egmull__mutexcase_1.cdl", ("poly.2",))]
HALF = 0.5
BEGIN = "<!-- solver times: written by python3 -m egmull.solvetimes -->"
END = "<!-- end of solver times -->"


def run_one(job):
    path, drop = job
    from . import cdl, place, route, solve
    solve.RECORDS.clear()
    cell = cdl.read(path)
    error = ""
    try:
        route.route(place.place(cell), cell.ports, drop_rules=drop)
    except (solve.SolveError, route.RouteError, place.PlaceError) as e:
        error = str(e)
    return path, drop, list(solve.RECORDS), error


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
    out = ["| case | dropped rule | solves | largest share (stage) | deterministic time / limit | status | flag |",
           "|---|---|---|---|---|---|---|"]
    for path, drop, records, error in results:
        name = os.path.basename(path).removesuffix(".cdl")
        cell, stage, status, time, limit = worst(records)
        last = records[-1]
        if error:
            cell, stage, status, time, limit = last
        out.append(f"| {name} | {', '.join(drop) or '-'} | {len(records)} | {time / limit:.0%} ({stage}) "
                   f"| {time:.2f} / {limit:.0f} | {status} | {flag(time, limit, status)} |")
    return out


def solves(results):
    out = ["| case | dropped rule | stage | status | deterministic time / limit | share |",
           "|---|---|---|---|---|---|"]
    for path, drop, records, error in results:
        name = os.path.basename(path).removesuffix(".cdl")
        for cell, stage, status, time, limit in records:
            out.append(f"| {name} | {', '.join(drop) or '-'} | {stage} | {status} | {time:.2f} / {limit:.0f} "
                       f"| {time / limit:.0%} |")
    return out


def jobs():
    cells = sorted(glob.glob("cells/*/*.cdl"))
    cases = sorted(glob.glob("tests/cases/egmull__*.cdl"))
    if not cells:
        raise SystemExit("solvetimes: no cells/*/*.cdl (run from the project's root)")
    return [(p, ()) for p in cells + cases] + DRAWS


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
