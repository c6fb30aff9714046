from dataclasses import dataclass

from . import tech


@dataclass(frozen=True)
class SDColumn:
    kind: str
    x: int
    net: str
    y0: int            # diffusion common to the fingers that meet here
    y1: int
    contacted: bool
    tracks: tuple      # li1 stripe tracks over the column (empty when not contacted)
    licon_ys: tuple    # licon centres


@dataclass(frozen=True)
class GateColumn:
    x: int
    l: int
    net_n: str         # None when no n finger has its gate here
    net_p: str
    y_n: tuple         # (y0, y1) of the n finger's diffusion
    y_p: tuple

    @property
    def merged(self):
        return self.net_n is not None and self.net_n == self.net_p

    def pad_options(self):
        """(net, rows) for each poly piece of this column."""
        if self.merged:
            return [(self.net_n, ("n", "p"))]
        out = []
        if self.net_n is not None:
            out.append((self.net_n, ("n",)))
        if self.net_p is not None:
            out.append((self.net_p, ("p",)))
        return out


class PlacementError(Exception):
    pass


def sd_columns(placement, ports):
    ends = {}
    for f in placement.fingers:
        for x, net in ((f.x0, f.left), (f.x1, f.right)):
            ends.setdefault((f.kind, x), []).append((net, f))
    count = {}
    for (kind, x), items in ends.items():
        nets = {n for n, _ in items}
        if len(nets) != 1:
            raise PlacementError(f"{placement.cell}: S/D column {kind} x={x} joins nets {sorted(nets)}")
        net = nets.pop()
        count[net] = count.get(net, 0) + 1
    gate_nets = {f.gate for f in placement.fingers}
    out = []
    for (kind, x), items in sorted(ends.items()):
        net = items[0][0]
        y0 = max(f.y0 for _, f in items)
        y1 = min(f.y1 for _, f in items)
        internal = (len(items) == 2 and count[net] == 1 and net not in ports and net not in gate_nets)
        tracks, ys = ((), ()) if internal else stripe(kind, y0, y1)
        if not internal and not ys:
            raise PlacementError(f"{placement.cell}: S/D column {kind} x={x} has no room for a licon")
        out.append(SDColumn(kind, x, net, y0, y1, not internal, tracks, ys))
    return out


def stripe(kind, y0, y1, allowed=None):
    """The li1 stripe (two or more whole tracks) and the licons under it for
    a contact over diffusion or tap [y0, y1]: licons enclosed by 40 in the
    diffusion (licon.5a) and by 80 at the stripe's ends (li.5), so the stripe
    is made of routing nodes only.  Most licons, then fewest tracks, then
    nearest the rail."""
    allowed = allowed or tech.STRIPE_TRACKS[kind]
    best = None
    for a in allowed:
        for b in allowed:
            if b <= a:
                continue
            lo = max(y0 + tech.DIFF_LICON_ENC + tech.CONTACT // 2, tech.track_y(a) + tech.LI1_LICON_END)
            hi = min(y1 - tech.DIFF_LICON_ENC - tech.CONTACT // 2, tech.track_y(b) - tech.LI1_LICON_END)
            if hi < lo:
                continue
            count = (hi - lo) // (tech.CONTACT + tech.LICON_SPACE) + 1
            near = a if kind in ("n", "ptap") else -b
            key = (-count, b - a, near)
            if best is None or key < best[0]:
                spread = (count - 1) * (tech.CONTACT + tech.LICON_SPACE)
                start = lo + ((hi - lo - spread) // 2) // tech.GRID * tech.GRID
                ys = tuple(start + i * (tech.CONTACT + tech.LICON_SPACE) for i in range(count))
                best = (key, tuple(range(a, b + 1)), ys)
    return (best[1], best[2]) if best else ((), ())


@dataclass(frozen=True)
class TapColumn:
    kind: str          # "ptap" (to VGND) or "ntap" (to VPWR)
    x: int
    net: str
    tracks: tuple
    licon_ys: tuple

    @property
    def extent(self):
        """The tap: as wide as its licon, 120 past it on the ends (licon.7)."""
        e = tech.CONTACT // 2 + tech.TAP_LICON_END
        return (self.x - tech.TAP_HALF_X, self.licon_ys[0] - e, self.x + tech.TAP_HALF_X, self.licon_ys[-1] + e)


def tap_columns(placement):
    if placement.role != "tap":
        return []
    out = []
    for x in range(tech.PIN_COL0, placement.width, tech.SITE_W):
        for kind, net in (("ptap", "VGND"), ("ntap", "VPWR")):
            tracks, ys = stripe(kind, -10 ** 6, 10 ** 6, tech.STRIPE_TRACKS[kind])
            out.append(TapColumn(kind, x, net, tracks, ys))
    return out


def gate_columns(placement):
    cols = {}
    for f in placement.fingers:
        c = cols.setdefault(f.xg, {"l": f.l})
        if f.kind in c:
            raise PlacementError(f"{placement.cell}: two {f.kind} gates at x={f.xg}")
        if c["l"] != f.l:
            raise PlacementError(f"{placement.cell}: gates of two lengths at x={f.xg}")
        c[f.kind] = f
    out = []
    for x, c in sorted(cols.items()):
        n, p = c.get("n"), c.get("p")
        out.append(GateColumn(x, c["l"], n.gate if n else None, p.gate if p else None,
                              (n.y0, n.y1) if n else None, (p.y0, p.y1) if p else None))
    return out


def pad_y(row):
    return tech.track_y(tech.GATE_ROW_TRACK[row])
