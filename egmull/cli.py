import argparse
import os
import sys

from . import cdl, gds, geometry, magic, place, route, sitelef, solve, textfmt
from .solve import SolveError


def cdl_path(cell):
    return os.path.join("cells", cell, f"{cell}.cdl")


def _write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


# Stages with their own arguments
MODULES = {"char": "char", "verilog": "verilog", "intent": "intent"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in MODULES:
        import importlib
        module = importlib.import_module(f"egmull.{MODULES[argv[0]]}")
        return module.main(argv[1:])
    ap = argparse.ArgumentParser(
        prog="egmull",
        description="One stage of one cell, reading build/ and writing build/: place (CDL to .place), "
                    "route (.place to .route), gds, mag (Magic: .mag and LEF), site (the site LEF); "
                    "char, verilog and intent take their own arguments (egmull char -h).")
    ap.add_argument("stage", choices=["place", "route", "gds", "mag", "site"])
    ap.add_argument("cell", nargs="?")
    args = ap.parse_args(argv)
    try:
        if args.stage == "site":
            _write(os.path.join("build", "tech", "egmull_site.lef"), sitelef.text())
            return 0
        if not args.cell:
            ap.error("a cell is needed")
        cell = cdl.read(cdl_path(args.cell))
        if cell.name != args.cell:
            raise cdl.CdlError(f"{cdl_path(args.cell)}: subcircuit is {cell.name}, not {args.cell}")
        pplace = os.path.join("build", "place", f"{args.cell}.place")
        proute = os.path.join("build", "route", f"{args.cell}.route")
        if args.stage == "place":
            _write(pplace, textfmt.write_place(place.place(cell)))
        elif args.stage == "route":
            p = textfmt.read_place(pplace)
            _write(proute, textfmt.write_route(route.route(p, cell.ports)))
        elif args.stage == "gds":
            p = textfmt.read_place(pplace)
            r = textfmt.read_route(proute)
            out = os.path.join("build", "gds", f"{args.cell}.gds")
            os.makedirs(os.path.dirname(out), exist_ok=True)
            gds.write(geometry.draw(p, r, cell.ports), out)
        elif args.stage == "mag":
            magic.run(args.cell, cdl_path(args.cell))
    except (cdl.CdlError, textfmt.FormatError, SolveError, place.PlaceError,
            route.RouteError, magic.MagicError, ValueError) as e:
        print(f"egmull {args.stage}: {e}", file=sys.stderr)
        return 1
    finally:
        if solve.RECORDS:
            _write(os.path.join("build", "run", args.cell, f"{args.stage}.solves"), solve.log_text())
    return 0
