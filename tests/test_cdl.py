import pytest

from conftest import CASES, CELLS, cdl_of
from egmull import cdl

HEAD = ".subckt egmull__x_1 A Y VPWR VGND VPB VNB\n"
TAIL = ".ends\n"
PFET = "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15\n"


def parse(body):
    return cdl.parse(HEAD + body + TAIL, "case.cdl")


def test_every_cell_reads():
    for c in CELLS:
        cell = cdl.read(cdl_of(c))
        assert cell.name == c


def test_inv_1_port_order_and_devices():
    cell = cdl.read(cdl_of("egmull__inv_1"))
    assert cell.ports == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    assert [(d.kind, d.w, d.l) for d in cell.devices] == [("n", 600, 150), ("p", 800, 150), ("p", 800, 150)]


def test_missing_file_names_it():
    with pytest.raises(cdl.CdlError, match="nothere.cdl: cannot read"):
        cdl.read(f"{CASES}/nothere.cdl")


def test_garbled_device_line_names_file_and_line():
    with pytest.raises(cdl.CdlError, match=r"case.cdl:2: a device line needs"):
        parse("XMN Y A VGND\n" + PFET)


def test_garbled_file_from_cases():
    with pytest.raises(cdl.CdlError, match=r"garbled.cdl:3: "):
        cdl.read(f"{CASES}/garbled.cdl")


def test_unknown_device():
    with pytest.raises(cdl.CdlError, match=r"case.cdl:2: unknown device 'sky130_fd_pr__nfet_01v8'"):
        parse("XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15\n" + PFET)


@pytest.mark.parametrize("w, l, ok, why", [
    ("0.42", "0.15", True, ""),
    ("0.415", "0.15", False, "below the template's least W"),
    ("0.6", "0.15", True, ""),
    ("0.6", "0.145", False, "below the template's least L"),
])
def test_least_w_and_l(w, l, ok, why):
    body = f"XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={w} L={l}\n" + PFET
    if ok:
        dev = parse(body).devices[0]
        assert (dev.w, dev.l) == (round(float(w) * 1000), round(float(l) * 1000))
    else:
        with pytest.raises(cdl.CdlError, match=why):
            parse(body)


def test_size_off_grid():
    with pytest.raises(cdl.CdlError, match="not on the 5 nm grid"):
        parse("XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6013 L=0.15\n" + PFET)


def test_missing_port():
    text = ".subckt egmull__x_1 A Y VPWR VPB VNB\n" + "XMN Y A VPWR VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15\n" + TAIL
    with pytest.raises(cdl.CdlError, match="port VGND is missing"):
        cdl.parse(text, "case.cdl")


def test_port_that_reaches_nothing():
    text = ".subckt egmull__x_1 A B Y VPWR VGND VPB VNB\n" + "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15\n" + PFET + TAIL
    with pytest.raises(cdl.CdlError, match="port B reaches no device"):
        cdl.parse(text, "case.cdl")


def test_wrong_body():
    with pytest.raises(cdl.CdlError, match="body of a nfet must be VNB"):
        parse("XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15\n" + PFET)


def test_unknown_setting_and_continuation():
    with pytest.raises(cdl.CdlError, match="unknown setting 'colour=red'"):
        parse("*.egmull colour=red\n" + PFET)
    with pytest.raises(cdl.CdlError, match="continuation lines"):
        parse("XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt\n+ W=0.6 L=0.15\n" + PFET)


def test_no_ends():
    with pytest.raises(cdl.CdlError, match="no .ends"):
        cdl.parse(HEAD + PFET, "case.cdl")


def test_fill_needs_sites():
    with pytest.raises(cdl.CdlError, match="needs '\\*.egmull sites=N'"):
        cdl.parse(".subckt egmull__fill_1 VPWR VGND VPB VNB\n*.egmull role=fill\n.ends\n", "case.cdl")
