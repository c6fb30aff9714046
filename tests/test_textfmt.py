import shutil

import pytest

from conftest import CASES, CELLS, ROOT
from egmull import textfmt


def committed(cell, ext):
    return f"{ROOT}/cells/{cell}/{cell}.{ext}"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_text_reads_and_writes_back_byte_for_byte(cell):
    p = textfmt.read_place(committed(cell, "place"))
    r = textfmt.read_route(committed(cell, "route"))
    assert textfmt.write_place(p) == open(committed(cell, "place")).read()
    assert textfmt.write_route(r) == open(committed(cell, "route")).read()


def test_missing_file():
    with pytest.raises(textfmt.FormatError, match="nothere.route: cannot read"):
        textfmt.read_route(f"{CASES}/nothere.route")


def _case(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_route_off_grid_names_file_and_line(tmp_path):
    p = _case(tmp_path, "off.route", [textfmt.HEADER_ROUTE, "cell egmull__x_1", "li1 231 510 231 850 Y"])
    with pytest.raises(textfmt.FormatError, match=r"off.route:3: x 231 is off the 230 nm column grid"):
        textfmt.read_route(p)


def test_route_off_track(tmp_path):
    p = _case(tmp_path, "off.route", [textfmt.HEADER_ROUTE, "cell egmull__x_1", "mcon 230 500 Y"])
    with pytest.raises(textfmt.FormatError, match=r"off.route:3: y 500 is off the track grid"):
        textfmt.read_route(p)


def test_route_unknown_keyword_and_missing_field(tmp_path):
    p = _case(tmp_path, "k.route", [textfmt.HEADER_ROUTE, "cell egmull__x_1", "met2 230 510 230 850 Y"])
    with pytest.raises(textfmt.FormatError, match=r"k.route:3: unknown keyword 'met2'"):
        textfmt.read_route(p)
    p = _case(tmp_path, "m.route", [textfmt.HEADER_ROUTE, "cell egmull__x_1", "li1 230 510 230 Y"])
    with pytest.raises(textfmt.FormatError, match=r"m.route:3: 'li1' takes 5 fields, got 4"):
        textfmt.read_route(p)


def test_route_diagonal_wire(tmp_path):
    p = _case(tmp_path, "d.route", [textfmt.HEADER_ROUTE, "cell egmull__x_1", "li1 230 510 460 850 Y"])
    with pytest.raises(textfmt.FormatError, match="runs along one axis"):
        textfmt.read_route(p)


def test_place_width_not_whole_sites(tmp_path):
    p = _case(tmp_path, "w.place", [textfmt.HEADER_PLACE, "cell egmull__x_1 role logic width 1390 ports A,Y"])
    with pytest.raises(textfmt.FormatError, match=r"w.place:2: width 1390 is not a whole number"):
        textfmt.read_place(p)


def test_place_garbled_finger_from_cases():
    with pytest.raises(textfmt.FormatError, match=r"garbled.place:3: expected 'gate', got 'net'"):
        textfmt.read_place(f"{CASES}/garbled.place")


def test_place_finger_off_column(tmp_path):
    line = "finger XMN.0 kind n x0 470 x1 920 y0 385 y1 985 l 150 gate A left VGND right Y"
    p = _case(tmp_path, "c.place", [textfmt.HEADER_PLACE, "cell egmull__x_1 role logic width 1380 ports A,Y", line])
    with pytest.raises(textfmt.FormatError, match=r"c.place:3: x0 470 is off the 460 nm S/D column grid"):
        textfmt.read_place(p)


def test_header_from_another_template(tmp_path):
    src = committed("egmull__inv_1", "place")
    bad = tmp_path / "h.place"
    shutil.copy(src, bad)
    text = bad.read_text().replace("egmull-template-1", "egmull-template-0")
    bad.write_text(text)
    with pytest.raises(textfmt.FormatError, match=r"h.place:1: header must be"):
        textfmt.read_place(str(bad))
