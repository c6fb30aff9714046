"""The cell's drawn shapes from its placement and route: rectangles in nm on
the template's named layers, and the labels."""
from dataclasses import dataclass, field

from . import columns, shapes, tech


@dataclass
class Drawing:
    cell: str
    width: int
    rects: list = field(default_factory=list)    # (layer, (x0, y0, x1, y1))
    labels: list = field(default_factory=list)   # (layer, text, x, y)

    def add(self, layer, rect):
        x0, y0, x1, y1 = rect
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell}: empty {layer} rectangle {rect}")
        self.rects.append((layer, (x0, y0, x1, y1)))


def draw(placement, route, ports):
    W, Hc = placement.width, tech.CELL_H
    d = Drawing(placement.cell, W)
    d.add("areaid.standardc", (0, 0, W, Hc))
    d.add("nwell", (-tech.WELL_OVERHANG, tech.NWELL_Y0, W + tech.WELL_OVERHANG, tech.NWELL_Y1))
    d.add("lvtn", (0, tech.LVTN_Y0, W, tech.LVTN_Y1))
    _implants(d, placement)
    _rails(d)
    _taps(d, placement)
    _fingers(d, placement, ports)
    _gates(d, placement, route)
    _route(d, route)
    _labels(d, placement, route, ports)
    return d


def _implants(d, placement):
    """nsdm below the implant edge and psdm above, full width; a tap cell
    swaps the implant in an island round each tap."""
    W = d.width
    n_cuts, p_cuts = [], []
    for t in columns.tap_columns(placement):
        x0, y0, x1, y1 = t.extent
        e = tech.IMPLANT_TAP_ENC
        (n_cuts if t.kind == "ptap" else p_cuts).append((y0 - e, y1 + e))
    for layer, lo, hi, cuts, island in (("nsdm", tech.NSDM_Y0, tech.IMPLANT_Y, n_cuts, "psdm"),
                                        ("psdm", tech.IMPLANT_Y, tech.PSDM_Y1, p_cuts, "nsdm")):
        y = lo
        for c0, c1 in sorted(cuts):
            d.add(layer, (0, y, W, c0))
            d.add(island, (0, c0, W, c1))
            y = c1
        d.add(layer, (0, y, W, hi))


def _rails(d):
    W = d.width
    for y in (0, tech.CELL_H):
        d.add("li1", shapes.rail_li1(W, y))
        d.add("met1", shapes.rail_met1(W, y))
        for x in shapes.rail_mcon_xs(W):
            d.add("mcon", shapes.contact(x, y))


def _taps(d, placement):
    for t in columns.tap_columns(placement):
        d.add("tap", t.extent)
        for y in t.licon_ys:
            d.add("licon1", shapes.contact(t.x, y))


def _fingers(d, placement, ports):
    sd = {(c.kind, c.x): c for c in columns.sd_columns(placement, ports)}
    shared = {}
    for f in placement.fingers:
        for x in (f.x0, f.x1):
            shared[(f.kind, x)] = shared.get((f.kind, x), 0) + 1
    for f in placement.fingers:
        x0 = f.x0 if shared[(f.kind, f.x0)] > 1 else f.x0 - tech.SD_DIFF_EXT
        x1 = f.x1 if shared[(f.kind, f.x1)] > 1 else f.x1 + tech.SD_DIFF_EXT
        d.add("diff", (x0, f.y0, x1, f.y1))
    for c in sd.values():
        for y in c.licon_ys:
            d.add("licon1", shapes.contact(c.x, y))


def _gates(d, placement, route):
    pads = {(x, y): net for x, y, net in route.pads}
    rows_used = set()
    for g in columns.gate_columns(placement):
        hl = g.l // 2
        py = {row: columns.pad_y(row) for row in ("n", "p")}
        have = {row: (g.x, py[row]) in pads for row in ("n", "p")}
        if g.merged:
            y0 = g.y_n[0] - tech.POLY_ENDCAP
            y1 = g.y_p[1] + tech.POLY_ENDCAP
            d.add("poly", (g.x - hl, y0, g.x + hl, y1))
        else:
            if g.y_n:
                top = max(g.y_n[1] + tech.POLY_ENDCAP, py["n"] + tech.POLY_PAD_HALF_Y if have["n"] else 0)
                d.add("poly", (g.x - hl, g.y_n[0] - tech.POLY_ENDCAP, g.x + hl, top))
            if g.y_p:
                bot = min(g.y_p[0] - tech.POLY_ENDCAP, py["p"] - tech.POLY_PAD_HALF_Y if have["p"] else 10 ** 9)
                d.add("poly", (g.x - hl, bot, g.x + hl, g.y_p[1] + tech.POLY_ENDCAP))
        for row in ("n", "p"):
            if have[row]:
                x, y = g.x, py[row]
                d.add("poly", shapes.poly_pad(x, y, g.l))
                d.add("licon1", shapes.contact(x, y))
                d.add("li1", shapes.li1_pad(x, y))
                rows_used.add(row)
    known = {(g.x, columns.pad_y(r)) for g in columns.gate_columns(placement) for r in ("n", "p")}
    for x, y, net in route.pads:
        if (x, y) not in known:
            raise ValueError(f"{placement.cell}: pad at ({x}, {y}) is on no gate column's pad row")
    for row in sorted(rows_used):
        y0, y1 = tech.NPC_ROWS[row]
        d.add("npc", (0, y0, d.width, y1))


def _route(d, route):
    for x0, y0, x1, y1, net in route.li1:
        d.add("li1", shapes.li1_wire(x0, y0, x1, y1))
    for x0, y0, x1, y1, net in route.met1:
        d.add("met1", shapes.met1_wire(x0, y0, x1, y1))
    for x, y, net in route.mcon:
        d.add("mcon", shapes.contact(x, y))
        d.add("met1", shapes.met1_mcon_pad(x, y))


def _labels(d, placement, route, ports):
    W, Hc = d.width, tech.CELL_H
    xm = (W // 2) // tech.GRID * tech.GRID
    for net, y in (("VGND", 0), ("VPWR", Hc)):
        d.add("met1.pin", shapes.rail_met1(W, y))
        d.labels.append(("met1.label", net, xm, y))
    if "VPB" in ports:
        d.add("nwell.pin", (xm - 50, Hc - 50, xm + 50, Hc + 50))
        d.labels.append(("nwell.label", "VPB", xm, Hc))
    if "VNB" in ports:
        d.add("pwell.pin", (xm - 50, -50, xm + 50, 50))
        d.labels.append(("pwell.label", "VNB", xm, 0))
    for x, y0, y1, net in route.pins:
        d.add("li1.pin", shapes.li1_wire(x, y0, x, y1))
        d.labels.append(("li1.label", net, x, (y0 + y1) // 2))
