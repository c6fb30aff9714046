"""Runs egmull/magic_cell.tcl in Magic with the kit's set-up: the .mag and
the LEF abstract of one cell."""
import os
import subprocess

from . import cdl, tech, textfmt


class MagicError(Exception):
    pass


USE = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


def port_classes(cell):
    """NAME CLASS USE for each port: a signal that reaches a source or drain is
    an output, one that reaches gates only an input."""
    sd = {n for d in cell.devices for n in (d.d, d.s)}
    out = []
    for p in cell.ports:
        if p in USE:
            out += [p, "inout", USE[p]]
        else:
            out += [p, "output" if p in sd else "input", "signal"]
    return " ".join(out)


def run(cell, cdl_path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rc = os.path.join(pdk_root, tech.KIT, "libs.tech", "magic", f"{tech.KIT}.magicrc")
    if not os.path.isfile(rc):
        raise MagicError(f"no Magic set-up at {rc}")
    schematic = cdl.read(cdl_path)
    place = textfmt.read_place(os.path.join("build", "place", f"{cell}.place"))
    gds = os.path.abspath(os.path.join("build", "gds", f"{cell}.gds"))
    if not os.path.isfile(gds):
        raise MagicError(f"{gds}: missing; run the gds stage first")
    mag_dir = os.path.abspath(os.path.join("build", "mag"))
    lef = os.path.abspath(os.path.join("build", "lef", f"{cell}.lef"))
    run_dir = os.path.join("build", "run", cell, "mag")
    for d in (mag_dir, os.path.dirname(lef), run_dir):
        os.makedirs(d, exist_ok=True)
    env = dict(os.environ,
               EGMULL_CELL=cell, EGMULL_GDS=gds, EGMULL_CDL=os.path.abspath(cdl_path),
               EGMULL_MAG_DIR=mag_dir, EGMULL_PORTS=port_classes(schematic), EGMULL_LEF=lef, EGMULL_SITE=tech.SITE_NAME,
               EGMULL_WIDTH_NM=str(place.width), EGMULL_HEIGHT_NM=str(tech.CELL_H))
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "magic_cell.tcl")
    for stale in (lef, os.path.join(mag_dir, f"{cell}.mag")):
        if os.path.exists(stale):
            os.remove(stale)
    log = os.path.join(run_dir, "magic.log")
    with open(log, "w") as f:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                              cwd=run_dir, env=env, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise MagicError(f"{cell}: Magic exited {proc.returncode}; see {log}")
    for out in (lef, os.path.join(mag_dir, f"{cell}.mag")):
        if not os.path.isfile(out):
            raise MagicError(f"{cell}: Magic wrote no {out}; see {log}")
