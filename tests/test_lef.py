import pytest

from conftest import CASES, CELLS, ROOT, cdl_of
from egmull import cdl, sitelef, tech
from lefread import LefError, macros


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_whole_sites_and_pins_follow_the_subcircuit(cell):
    got = macros(f"{ROOT}/lef/{cell}.lef")[cell]
    w, h = got["size"]
    assert w > 0 and w % tech.SITE_W == 0
    assert h == tech.CELL_H
    assert got["site"] == tech.SITE_NAME
    assert got["pins"] == cdl.read(cdl_of(cell)).ports


def test_site_lef_agrees_with_tech():
    text = open(f"{ROOT}/tech/egmull_site.lef").read()
    assert text == sitelef.text()
    assert f"SIZE {tech.SITE_W / 1000:.3f} BY {tech.CELL_H / 1000:.3f} ;" in text
    assert tech.CELL_H == tech.NTRACKS * tech.TRACK_PITCH


def test_lef_reader_fails_on_missing_and_garbled():
    with pytest.raises(LefError, match="cannot read"):
        macros(f"{CASES}/nothere.lef")
    with pytest.raises(LefError, match="has no SIZE or SITE"):
        macros(f"{CASES}/garbled.lef")


def test_pin_order_differs_is_seen():
    got = macros(f"{CASES}/garbled_order.lef")["egmull__inv_1"]["pins"]
    assert got != cdl.read(cdl_of("egmull__inv_1")).ports
