from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import tech, textfmt
from .solve import solve, PLACE_DETERMINISTIC_LIMIT


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str        # DEVICE.k
    device: str
    kind: str
    d: str
    g: str
    s: str
    w: int
    l: int
    span: int


def fingers(cell, fold=True):
    out = []
    for dev in cell.devices:
        wmax = tech.WN_MAX if dev.kind == "n" else tech.WP_MAX
        nf = -(-dev.w // wmax) if fold else 1
        if dev.w % nf or (dev.w // nf) % tech.GRID:
            raise PlaceError(f"{cell.name}: place: {dev.name} W={dev.w} nm does not split into "
                             f"{nf} fingers on the {tech.GRID} nm grid")
        wf = dev.w // nf
        if wf < tech.MIN_W:
            raise PlaceError(f"{cell.name}: place: {dev.name} folds into fingers of {wf} nm, "
                             f"below the least W {tech.MIN_W}")
        span = tech.gate_columns(dev.l)
        for k in range(nf):
            out.append(Finger(f"{dev.name}.{k}", dev.name, dev.kind, dev.d, dev.g, dev.s,
                              wf, dev.l, span))
    return out


def build_model(cell, fings, max_cols):
    m = cp_model.CpModel()
    col = {f.name: m.NewIntVar(1, max_cols, f"col_{f.name}") for f in fings}
    flip = {f.name: m.NewBoolVar(f"flip_{f.name}") for f in fings}
    width = m.NewIntVar(max(cell.sites, 1), max_cols + 1, "sites")
    for f in fings:
        m.Add(width >= col[f.name] + f.span + 1).WithName(f"difftap.3 to the next cell: {f.name}")
        wmax = tech.WN_MAX if f.kind == "n" else tech.WP_MAX
        # a finger fits its diffusion row (unfolded, a wide device makes the model infeasible)
        height = m.NewConstant(f.w)
        m.Add(height <= wmax).WithName(f"row height (licon.14, difftap.9, n/psd.7): {f.name}")
    breaks = []
    supply_shared = []
    for kind in ("n", "p"):
        row = [f for f in fings if f.kind == kind]
        if not row:
            continue
        # the row's left-to-right order is a path through its fingers: a
        # circuit through them and a start/end node 0
        arcs = []
        for i, fi in enumerate(row, 1):
            arcs.append((0, i, m.NewBoolVar(f"first_{fi.name}")))
            arcs.append((i, 0, m.NewBoolVar(f"last_{fi.name}")))
        shared = []
        for i, first in enumerate(row, 1):
            for j, second in enumerate(row, 1):
                if i == j:
                    continue
                nxt = m.NewBoolVar(f"next_{first.name}_{second.name}")
                arcs.append((i, j, nxt))
                adj = m.NewBoolVar(f"shared_{first.name}_{second.name}")
                m.AddImplication(adj, nxt)
                shared.append(adj)
                # shared diffusion: the second starts where the first ends
                m.Add(col[second.name] == col[first.name] + first.span).OnlyEnforceIf(adj)
                if first.w != second.w:
                    # the wider finger's diffusion would end at the shared column,
                    # 0.155 um past its gate (poly.7 asks 0.25)
                    m.Add(adj == 0).WithName(f"poly.7 unequal widths share no column: {first.name} / {second.name}")
                # a diffusion break leaves room for difftap.3 between the two diffusions
                ct = m.Add(col[second.name] >= col[first.name] + first.span + tech.BREAK_COLUMNS)
                ct.OnlyEnforceIf([nxt, adj.Not()])
                ct.WithName(f"difftap.3 diffusion break: {first.name} / {second.name}")
                # a shared column carries one net
                for f1 in (0, 1):
                    for f2 in (0, 1):
                        right = first.s if f1 else first.d
                        left = second.d if f2 else second.s
                        lits = [flip[first.name] if not f1 else flip[first.name].Not(),
                                flip[second.name] if not f2 else flip[second.name].Not()]
                        if right != left:
                            m.AddBoolOr([adj.Not()] + lits)
                        elif right in ("VPWR", "VGND"):
                            # a supply shared between two fingers: the signals go to the row's ends
                            sup = m.NewBoolVar(f"supply_shared_{first.name}_{second.name}_{f1}{f2}")
                            m.AddImplication(sup, adj)
                            m.AddBoolOr([sup.Not(), lits[0].Not()])
                            m.AddBoolOr([sup.Not(), lits[1].Not()])
                            supply_shared.append(sup)
                # fingers of one device are interchangeable: keep them in name order
                if first.device == second.device and first.name > second.name:
                    m.Add(nxt == 0)
        m.AddCircuit(arcs)
        # fingers of one device in name order along the row
        same = {}
        for f in row:
            same.setdefault(f.device, []).append(f)
        for fs in same.values():
            for f1, f2 in zip(fs, fs[1:]):
                m.Add(col[f2.name] > col[f1.name])
        brk = m.NewIntVar(0, len(row), f"breaks_{kind}")
        m.Add(brk == (len(row) - 1) - sum(shared))
        breaks.append(brk)
    aligned = []
    nrow = [f for f in fings if f.kind == "n"]
    prow = [f for f in fings if f.kind == "p"]
    for fn in nrow:
        for fp in prow:
            if fn.g == fp.g and fn.span == fp.span and fn.l == fp.l:
                al = m.NewBoolVar(f"align_{fn.name}_{fp.name}")
                m.Add(col[fn.name] == col[fp.name]).OnlyEnforceIf(al)
                aligned.append(al)
    _pad_rows(m, fings, col, max_cols)
    # in order: width, aligned gates, breaks, supplies shared in the row
    n = len(fings) + 1
    m.Minimize(n ** 3 * 8 * width - n ** 2 * 4 * sum(aligned) + n * 2 * sum(breaks) - sum(supply_shared))
    return m, col, flip, width


def _pad_rows(m, fings, col, max_cols):
    """Gate contacts of one-column gates on neighbouring columns are 0.19 um
    apart on one pad row (poly.2 asks 0.21), so such columns alternate
    between the n and the p pad row.  An n-only column takes the n row, a
    p-only column the p row; an n and a p gate of one column share a net
    (one poly line, one pad)."""
    short = [f for f in fings if f.span == 1]
    at = {}
    for f in short:
        for k in range(1, max_cols + 1):
            b = m.NewBoolVar(f"at_{f.name}_{k}")
            m.Add(col[f.name] == k).OnlyEnforceIf(b)
            m.Add(col[f.name] != k).OnlyEnforceIf(b.Not())
            at[(f.name, k)] = b
    for fn in (f for f in short if f.kind == "n"):
        for fp in (f for f in short if f.kind == "p"):
            if fn.g != fp.g:
                m.Add(col[fn.name] != col[fp.name]).WithName(f"poly.2 split gate column: {fn.name} / {fp.name}")
            elif fn.l != fp.l:
                # one poly line has one length
                m.Add(col[fn.name] != col[fp.name]).WithName(f"gates of two lengths: {fn.name} / {fp.name}")
    prow = {}
    for k in range(1, max_cols + 1):
        has_n = [at[(f.name, k)] for f in short if f.kind == "n"]
        has_p = [at[(f.name, k)] for f in short if f.kind == "p"]
        row = m.NewBoolVar(f"pad_row_p_{k}")        # true: the p row
        n_here, p_here = m.NewBoolVar(""), m.NewBoolVar("")
        if has_n:
            m.AddMaxEquality(n_here, has_n)
        else:
            m.Add(n_here == 0)
        if has_p:
            m.AddMaxEquality(p_here, has_p)
        else:
            m.Add(p_here == 0)
        # n only: n row; p only: p row
        m.AddBoolOr([p_here, n_here.Not(), row.Not()])
        m.AddBoolOr([n_here, p_here.Not(), row])
        prow[k] = (row, n_here, p_here)
    for k in range(1, max_cols):
        r1, n1, p1 = prow[k]
        r2, n2, p2 = prow[k + 1]
        used1, used2 = m.NewBoolVar(""), m.NewBoolVar("")
        m.AddMaxEquality(used1, [n1, p1])
        m.AddMaxEquality(used2, [n2, p2])
        ct = m.Add(r1 != r2)
        ct.OnlyEnforceIf([used1, used2])
        ct.WithName(f"poly.2 pad rows alternate: columns {k} / {k + 1}")


def place(cell, fold=True, deterministic_limit=PLACE_DETERMINISTIC_LIMIT):
    """CP-SAT placement: the order of the fingers in each diffusion row, their
    flips, shared source/drain columns and diffusion breaks.

    Objective, in order: cell width, then gates whose n and p fingers share a
    column (one poly line, one contact), then diffusion breaks, then shared
    columns that carry a supply (so that signals sit at the rows' ends).
    """
    fings = fingers(cell, fold)
    max_cols = sum(f.span + tech.BREAK_COLUMNS for f in fings) + 1
    m, col, flip, width = build_model(cell, fings, max_cols)
    solver = solve(m, cell.name, "place", deterministic_limit)
    placed = []
    for f in fings:
        c = solver.Value(col[f.name])
        fl = solver.Value(flip[f.name])
        left, right = (f.d, f.s) if fl else (f.s, f.d)
        if f.kind == "n":
            y0, y1 = tech.N_DIFF_Y0, tech.N_DIFF_Y0 + f.w
        else:
            y0, y1 = tech.P_DIFF_Y1 - f.w, tech.P_DIFF_Y1
        placed.append(textfmt.PlacedFinger(
            name=f.name, kind=f.kind, x0=tech.SITE_W * c, x1=tech.SITE_W * (c + f.span),
            y0=y0, y1=y1, l=f.l, gate=f.g, left=left, right=right))
    return textfmt.Placement(cell=cell.name, role=cell.role, width=tech.SITE_W * solver.Value(width),
                             ports=list(cell.ports), fingers=sorted(placed, key=lambda p: p.name))
