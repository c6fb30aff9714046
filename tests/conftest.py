import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = ["egmull__inv_1", "egmull__c2_1", "egmull__tap_1", "egmull__fill_1"]


def cdl_of(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
