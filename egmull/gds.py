"""Writes a Drawing as GDS with klayout.db, on the kit's layer and purpose
numbers (1 dbu = 1 nm)."""
import klayout.db as kdb

from . import tech


def write(drawing, path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(drawing.cell)
    index = {}

    def layer(name):
        if name not in index:
            num, dt = tech.LAYERS[name]
            index[name] = ly.layer(num, dt)
        return index[name]

    merged = {}
    for name, (x0, y0, x1, y1) in drawing.rects:
        merged.setdefault(name, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    for name in sorted(merged):
        region = merged[name] if name.endswith(".pin") else merged[name].merged()
        top.shapes(layer(name)).insert(region)
    for name, text, x, y in drawing.labels:
        t = kdb.Text(text, kdb.Trans(x, y))
        t.size = 100
        top.shapes(layer(name)).insert(t)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    # a fixed timestamp keeps the bytes the same from run to run
    opts.gds2_write_timestamps = False
    ly.write(path, opts)
