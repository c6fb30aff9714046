"""The planted spacing fault binds in egmull__inv_1: under the patch the
router's output for that cell changes (signoff's faults check then finds
the li.3 breach in its drc)."""
import os
import shutil
import subprocess
import sys

from conftest import ROOT

PATCH = os.path.join(ROOT, "tests", "faults", "li1_neighbour_spacing.patch")
CELL = "egmull__inv_1"


def test_patch_says_it_is_a_deliberate_test_bug():
    assert open(PATCH).readline().startswith("Deliberate test bug")


def test_route_text_changes_under_the_patch(tmp_path):
    shutil.copytree(os.path.join(ROOT, "egmull"), tmp_path / "egmull")
    shutil.copytree(os.path.join(ROOT, "cells", CELL), tmp_path / "cells" / CELL)
    subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=tmp_path, check=True)
    for stage in ("place", "route"):
        subprocess.run([sys.executable, "-m", "egmull", stage, CELL], cwd=tmp_path, check=True)
    patched = (tmp_path / "build" / "route" / f"{CELL}.route").read_text()
    clean = open(os.path.join(ROOT, "cells", CELL, f"{CELL}.route")).read()
    assert patched != clean
