import os
import shutil
import subprocess
import sys

from conftest import ROOT

PATCH = os.path.join(ROOT, "tests", "faults", "c2_1_keeper_cut.patch")
CELL = "egmull__c2_1"
JOINT = """\
import sys
from egmull import cdl, place, route, textfmt
c = cdl.read(sys.argv[1])
sys.stdout.write(textfmt.write_route(route.route(place.place(c), c.ports, reroute_rounds=0)))
"""


def test_patch_says_it_is_a_deliberate_test_bug():
    assert open(PATCH).readline().startswith("Deliberate test bug")


def test_patch_cuts_the_keeper_in_the_cdl_and_the_route(tmp_path):
    shutil.copytree(os.path.join(ROOT, "egmull"), tmp_path / "egmull")
    shutil.copytree(os.path.join(ROOT, "cells", CELL), tmp_path / "cells" / CELL)
    subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=tmp_path, check=True)
    cdl = f"cells/{CELL}/{CELL}.cdl"
    clean_cdl = open(os.path.join(ROOT, cdl)).read()
    patched_cdl = open(tmp_path / cdl).read()
    assert patched_cdl != clean_cdl
    assert "keepcut" in patched_cdl and "keepcut" not in clean_cdl

    out = subprocess.run([sys.executable, "-c", JOINT, cdl], cwd=tmp_path,
                         check=True, capture_output=True, text=True).stdout
    committed = open(os.path.join(ROOT, "cells", CELL, f"{CELL}.route")).read()
    assert out.startswith("# egmull route")
    assert " keepcut\n" in out and " keepcut\n" not in committed
