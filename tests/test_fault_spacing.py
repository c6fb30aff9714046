import os
import shutil
import subprocess
import sys

from conftest import ROOT

PATCH = os.path.join(ROOT, "tests", "faults", "li1_neighbour_spacing.patch")
CELL = "egmull__inv_1"
JOINT = """\
import sys
from egmull import cdl, route, textfmt
c = cdl.read(sys.argv[1])
p = textfmt.read_place(sys.argv[2])
sys.stdout.write(textfmt.write_route(route.route(p, c.ports, reroute_rounds=0)))
"""


def test_patch_says_it_is_a_deliberate_test_bug():
    assert open(PATCH).readline().startswith("Deliberate test bug")


# Only the first, joint route is compared (reroute_rounds=0), to stay within
# the test budget.  signoff's faults check builds the whole route under the
# patch and finds the li.3 breach in its drc.
def _joint_route(tree):
    cdl = os.path.join(ROOT, "cells", CELL, f"{CELL}.cdl")
    place = os.path.join(ROOT, "cells", CELL, f"{CELL}.place")
    out = subprocess.run([sys.executable, "-c", JOINT, cdl, place], cwd=tree,
                         check=True, capture_output=True, text=True)
    return out.stdout


def test_route_text_changes_under_the_patch(tmp_path):
    shutil.copytree(os.path.join(ROOT, "egmull"), tmp_path / "egmull")
    subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=tmp_path, check=True)
    patched = _joint_route(tmp_path)
    clean = _joint_route(ROOT)
    assert patched.startswith("# egmull route") and clean.startswith("# egmull route")
    assert patched != clean
