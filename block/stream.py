import glob
import os
import sys
from pathlib import Path

import klayout.db as db

TOP = "egmull_pipeline"
DEF = Path("build/block/pipeline.def")
GDS = Path("build/block/pipeline.gds")
MAP = Path("build/block/pipeline.map")
TECH_LEF = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# KIT LAYERS
METALS = {  # LEF layer: GDS layer number of drawing, pin and label
    "li1": 67,
    "met1": 68,
    "met2": 69,
    "met3": 70,
    "met4": 71,
    "met5": 72,
}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}
DRAWING, PIN, LABEL, CUT = 20, 16, 5, 44
BOUNDARY = (235, 4)


def layer_map():
    lines = [f"DIEAREA ALL {BOUNDARY[0]} {BOUNDARY[1]}"]
    for name, number in METALS.items():
        lines += [
            f"{name} NET,SPNET,VIA {number} {DRAWING}",
            f"{name} PIN {number} {PIN}",
            f"NAME {name}/PIN {number} {LABEL}",
        ]
    lines += [f"{name} VIA {number} {CUT}" for name, number in CUTS.items()]
    return "\n".join(lines) + "\n"


def cell_layouts():
    return sorted(glob.glob("build/gds/egmull__*.gds"))


def read_block():
    MAP.write_text(layer_map())
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(MAP)
    config.paths_relative_to_cwd = True
    config.read_lef_with_def = False
    config.lef_files = [str(TECH_LEF), "tech/egmull_site.lef", *sorted(glob.glob("build/lef/egmull__*.lef"))]
    config.macro_resolution_mode = 0
    config.macro_layout_files = cell_layouts()
    config.produce_cell_outlines = False
    config.produce_lef_pins = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_fills = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(DEF), options)
    return layout


def draw_pins(layout):
    # DEF pins arrive as pin shapes alone, so each is drawn on its metal too
    # to join the route that ends on it.
    top = layout.cell(TOP)
    for number in METALS.values():
        pins = layout.find_layer(number, PIN)
        if pins is not None:
            top.shapes(layout.layer(number, DRAWING)).insert(db.Region(top.shapes(pins)))


# CHECK AGAINST THE CELLS
def shape_counts(cell):
    layout = cell.layout()
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = sum(1 for _ in cell.begin_shapes_rec(index).each())
        if count:
            counts[(info.layer, info.datatype)] = count
    return counts


def check(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(TOP)
    if top is None or layout.top_cell().name != TOP:
        sys.exit(f"{path}: top cell is not {TOP}")

    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + 1

    faults = []
    for source in cell_layouts():
        drawn = db.Layout()
        drawn.read(source)
        name = drawn.top_cell().name
        if name not in placed:
            continue
        if shape_counts(layout.cell(name)) != shape_counts(drawn.top_cell()):
            faults.append(f"{name} differs from {source}")
    missing = sorted(name for name in placed if name.startswith("egmull__") and not layout.cell(name).bbox().area())
    faults += [f"{name} is empty" for name in missing]
    labels = sorted(shape.text_string for index in layout.layer_indexes()
                    if layout.get_info(index).datatype == LABEL for shape in top.shapes(index).each() if shape.is_text())
    if faults:
        sys.exit(f"{path}: " + "; ".join(faults))
    cells = ", ".join(f"{count} {name}" for name, count in sorted(placed.items()) if name.startswith("egmull__"))
    print(f"{path}: top {TOP}, {cells}; labels {' '.join(labels)}")


def main():
    layout = read_block()
    draw_pins(layout)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    check(GDS)


if __name__ == "__main__":
    main()
