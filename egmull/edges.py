import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import char, logic

CELLS = ("egmull__inv_1", "egmull__inv_2", "egmull__buf_2", "egmull__c2_1")
RUN_DIR = os.path.join("run", "edges")

# CLOSURE
# The fastest edge the tables produce at their lightest load from an input
# edge that they produce there: each cell into 1 fF, its input a straight ramp
# as fast as the fastest edge of that direction, repeated until both edges
# settle.  This sets the bottom of a shared index.
SETTLED = 1e-3                    # change of both edges between rounds, share
ROUNDS = 8

# CHAIN
# The same cells wired in a chain, each loaded only by the next one's input
# (fanout one, no wire): the lightest load of a net that feeds an input.  u1
# is driven by the source and u7 is only the last load, so neither is
# measured.  Each c2_1 takes the chain on A, with B moved to the level A is
# about to take before each of its edges.
CHAIN = (                         # (instance, cell, measured)
    ("u1", "egmull__inv_1", False),
    ("u2", "egmull__inv_1", True),
    ("u3", "egmull__inv_1", True),
    ("c1", "egmull__c2_1", True),
    ("u4", "egmull__inv_1", True),
    ("c2", "egmull__c2_1", True),
    ("u5", "egmull__inv_1", True),
    ("u6", "egmull__inv_1", True),
    ("u7", "egmull__inv_1", False),
)
FIRST_EDGE = 1.0                  # times in the corner's slowest index point
SECOND_EDGE = 11.0
STOP = 16.0
STEPS_PER_TOP = 10000
TMAX_SHARE = 20                   # TMAX at most this share of the fastest edge measured
FIELDS = ("rise", "fall")


class EdgeError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def subjects(build):
    result = [char.own_subject(cell, netlist=os.path.join(build, "extracted", f"{cell}.spice"), tag=f"c{position}")
              for position, cell in enumerate(CELLS)]
    for subject in result:
        if not subject.logic.inputs:
            raise EdgeError(f"{subject.cell} has no input, so it drives no edge of its own")
    return result


# CLOSURE
def fastest_outputs(data):
    """The fastest rising and falling output slew of every arc, as {edge: (s, cell, pin)}."""
    best = {}
    for cell, entry in data["cells"].items():
        for arc in entry["arcs"]:
            candidate = (arc["slew"][0][0], cell, arc["pin"])
            edge = arc["output_edge"]
            if edge not in best or candidate < best[edge]:
                best[edge] = candidate
    missing = [edge for edge in char.EDGES if edge not in best]
    if missing:
        raise EdgeError(f"{data['corner']}: no arc gives a {' or '.join(missing)} output")
    return best


def closure(corner_, build="build", root=None, run=None):
    """Rounds of (input index, fastest outputs) until both edges settle.

    run(index, round) returns the characteriser's tables for that index, so a
    test can stand in for ngspice.
    """
    if run is None:
        cells = subjects(build)

        def run(index, round_):
            run_dir = os.path.join(build, RUN_DIR, corner_.name, f"round{round_}")
            return char.characterise(cells, corner_, run_dir, root=root, loads_ff=char.LOADS_FF[:1],
                                     transitions=index)

    edges = {edge: min(transitions) for edge, transitions in corner_.index().items()}
    rounds = []
    for round_ in range(ROUNDS):
        index = {edge: (edges[edge],) for edge in char.EDGES}
        best = fastest_outputs(run(index, round_))
        rounds.append((dict(edges), best))
        settled = all(abs(best[edge][0] - edges[edge]) <= SETTLED * edges[edge] for edge in char.EDGES)
        edges = {edge: best[edge][0] for edge in char.EDGES}
        if settled:
            return rounds
    raise EdgeError(f"{corner_.name}: the fastest edges did not settle within {ROUNDS} rounds "
                    f"(last: rise {edges['rise']:.4g} s, fall {edges['fall']:.4g} s)")


# CHAIN
def starting_levels():
    """Each chain node's level before the source's first edge."""
    levels = [0]
    for _, cell, _ in CHAIN:
        levels.append(1 - levels[-1] if cell == "egmull__inv_1" else levels[-1])
    return levels


def wave(start, times, vdd, ramp):
    level, points = start, [(0.0, start)]
    for time in times:
        points += [(time, level), (time + ramp, 1 - level)]
        level = 1 - level
    return "PWL(" + " ".join(f"{number(t)} {number(v * vdd)}" for t, v in points) + ")"


def measured_stages():
    """(instance, cell, output node) of each stage measured."""
    return [(name, cell, f"n{position + 1}") for position, (name, cell, measured) in enumerate(CHAIN) if measured]


def index_top(corner_):
    return max(max(transitions) for transitions in corner_.index().values())


def chain_tmax(corner_):
    return index_top(corner_) / STEPS_PER_TOP


def chain_deck(corner_, cells, root):
    top, vdd = index_top(corner_), corner_.vdd
    first, second, stop = FIRST_EDGE * top, SECOND_EDGE * top, STOP * top
    tmax, ramp = chain_tmax(corner_), top / 10
    by_name = {subject.cell: subject for subject in cells}
    levels = starting_levels()
    lines = [f"egmull edges of a chain at {corner_.name}",
             f".lib {os.path.join(root, char.MODELS)} {corner_.process}",
             f".temp {number(corner_.temp)}",
             f".param vdd={number(vdd)}",
             f".options gmin={char.GMIN:g}"]
    lines += [f".include {os.path.abspath(subject.netlist)}" for subject in cells]
    lines += ["Vvdd vdd 0 {vdd}", f"Vin n0 0 {wave(0, (first, second), vdd, ramp)}"]
    for position, (name, cell, _) in enumerate(CHAIN):
        subject = by_name[cell]
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", subject.logic.output: f"n{position + 1}",
                subject.logic.inputs[0]: f"n{position}"}
        for pin in subject.logic.inputs[1:]:
            net = f"{name}_{pin.lower()}"
            nets[pin] = net
            lines.append(f"V{net} {net} 0 {wave(levels[position], (first / 2, (first + second) / 2), vdd, ramp)}")
        lines.append(f"X{name} " + " ".join(nets[port] for port in subject.ports) + f" {cell}")
    measures = measured_stages()
    low, high = number(char.SLEW_LOW * vdd), number(char.SLEW_HIGH * vdd)
    lines += [".control", "set num_threads=1", f"tran {number(tmax)} {number(stop)} 0 {number(tmax)}"]
    for name, _, node in measures:
        lines += [f"meas tran {name}r trig v({node}) val={low} rise=1 targ v({node}) val={high} rise=1",
                  f"meas tran {name}f trig v({node}) val={high} fall=1 targ v({node}) val={low} fall=1",
                  f'echo "edge {name} rise=$&{name}r fall=$&{name}f"']
    lines += ['echo "done"', ".endc", ".end", ""]
    return "\n".join(lines), measures


def read_chain_log(text, corner_name, measures, tmax):
    """Each measured stage's rise and fall 20-80 % times, s."""
    names = {name: cell for name, cell, _ in measures}
    found = {}
    for line in text.splitlines():
        if char.ABORTED.search(line):
            raise EdgeError(f"{corner_name}: the chain's transient stopped early (timestep too small)")
        words = line.split()
        if not words or words[0] != "edge":
            continue
        if len(words) < 2 or words[1] not in names or words[1] in found:
            raise EdgeError(f"{corner_name}: the log has a line the deck does not write: '{line.strip()}'")
        name = words[1]
        try:
            found[name] = char.parse_fields(line, FIELDS, f"{corner_name} stage {name} ({names[name]})")
        except char.CharError as e:
            raise EdgeError(str(e))
    for name, cell in names.items():
        if name not in found:
            raise EdgeError(f"{corner_name} stage {name} ({cell}): no result in the log")
        for edge in FIELDS:
            seconds = found[name][edge]
            if seconds <= 0:
                raise EdgeError(f"{corner_name} stage {name} ({cell}): its {edge} time {seconds:g} s "
                                "is not positive")
            if tmax > seconds / TMAX_SHARE:
                raise EdgeError(f"{corner_name} stage {name} ({cell}): TMAX {tmax:.4g} s exceeds a "
                                f"{TMAX_SHARE}th of its {edge} time, {seconds:.4g} s")
    try:
        char.require_end(text, corner_name)
    except char.CharError as e:
        raise EdgeError(str(e))
    return found


def chain(corner_, build="build", root=None):
    root = root if root is not None else os.environ.get("PDK_ROOT", "")
    text, measures = chain_deck(corner_, subjects(build), root)
    log = char.run_ngspice(text, os.path.join(build, RUN_DIR, corner_.name, "chain"), corner_.name, "chain")
    return read_chain_log(log, corner_.name, measures, chain_tmax(corner_)), measures


# REPORT
def closure_lines(corner_name, rounds):
    lines = []
    for round_, (inputs, best) in enumerate(rounds):
        lines.append(f"| {corner_name} | {round_} | {inputs['rise'] * 1e9:.4g} | {inputs['fall'] * 1e9:.4g} | "
                     + " | ".join(f"{best[edge][0] * 1e9:.4g} ({best[edge][1].removeprefix('egmull__')} "
                                  f"{best[edge][2]})" for edge in char.EDGES) + " |")
    return lines


def chain_lines(corner_name, found, measures):
    driver, previous = {}, "the source"
    for name, cell, _ in CHAIN:
        driver[name] = previous
        previous = f"{name} ({cell.removeprefix('egmull__')})"
    return [f"| {corner_name} | {name} | {cell.removeprefix('egmull__')} | {driver[name]} | "
            f"{found[name]['rise'] * 1e9:.4g} | {found[name]['fall'] * 1e9:.4g} |" for name, cell, _ in measures]


def measure(corner_, build):
    return closure(corner_, build), chain(corner_, build)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egmull.edges",
                                 description="The fastest edges the extracted cells drive at each corner: the "
                                             "closure of their tables at 1 fF, and a chain at fanout one.")
    ap.add_argument("--corner", action="append", help="one corner (default: every corner of the limits)")
    ap.add_argument("--build", default="build")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    args = ap.parse_args(argv)
    try:
        chosen = [char.corner(name) for name in args.corner] if args.corner else char.corners()
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda corner_: measure(corner_, args.build), chosen))
    except (EdgeError, char.CharError, logic.LogicError) as e:
        print(f"egmull edges: {e}", file=sys.stderr)
        return 1
    print("| corner | round | rising input, ns | falling input, ns | fastest rise, ns | fastest fall, ns |")
    print("|---|---|---|---|---|---|")
    for corner_, (rounds, _) in zip(chosen, results):
        print("\n".join(closure_lines(corner_.name, rounds)))
    print()
    print("| corner | stage | cell | driven by | rise, ns | fall, ns |")
    print("|---|---|---|---|---|---|")
    for corner_, (_, (found, measures)) in zip(chosen, results):
        print("\n".join(chain_lines(corner_.name, found, measures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
