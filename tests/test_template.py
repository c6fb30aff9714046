import pytest

from egmull import columns, route, shapes, tech, textfmt


def test_row_heights_fit_the_cell():
    assert tech.WN_MAX == 870 and tech.WP_MAX == 1240
    assert tech.N_DIFF_YMAX + 340 <= tech.NWELL_Y0 <= tech.P_DIFF_YMIN - 180      # difftap.9, difftap.8
    assert tech.IMPLANT_Y + 130 <= tech.P_DIFF_YMIN                                 # n/psd.7
    assert tech.CELL_H == 12 * tech.TRACK_PITCH


@pytest.mark.parametrize("l, cols", [(150, 1), (180, 1), (185, 2), (640, 2), (645, 3)])
def test_gate_columns_at_the_limit(l, cols):
    assert tech.gate_columns(l) == cols


@pytest.mark.parametrize("kind, y0, y1, licons", [
    ("n", tech.N_DIFF_Y0, tech.N_DIFF_Y0 + tech.MIN_W, 1),
    ("n", tech.N_DIFF_Y0, tech.N_DIFF_YMAX, 1),
    ("p", tech.P_DIFF_Y1 - tech.MIN_W, tech.P_DIFF_Y1, 1),
    ("p", tech.P_DIFF_YMIN, tech.P_DIFF_Y1, 2),
])
def test_stripe_licons_inside_diffusion_and_stripe(kind, y0, y1, licons):
    tracks, ys = columns.stripe(kind, y0, y1)
    assert len(ys) == licons
    for y in ys:
        assert y - 85 >= y0 + tech.DIFF_LICON_ENC and y + 85 <= y1 - tech.DIFF_LICON_ENC
        assert y - 85 >= tech.track_y(tracks[0]) - 85 + tech.LI1_LICON_END
        assert y + 85 <= tech.track_y(tracks[-1]) + 85 - tech.LI1_LICON_END


def test_stripe_with_no_room_is_empty():
    assert columns.stripe("n", 385, 385 + 200) == ((), ())


def _placement(w_left, w_right):
    f = textfmt.PlacedFinger
    y0 = tech.P_DIFF_Y1
    return textfmt.Placement("egmull__x_1", "logic", 1840, ["A", "Y"], [
        f("a.0", "p", 460, 920, y0 - w_left, y0, 150, "A", "VPWR", "Y"),
        f("b.0", "p", 920, 1380, y0 - w_right, y0, 150, "A", "Y", "VPWR"),
    ])


@pytest.mark.parametrize("wl, wr", [(420, 1240), (1240, 420)])
def test_shared_column_takes_the_narrower_finger_in_either_order(wl, wr):
    shared = [c for c in columns.sd_columns(_placement(wl, wr), ["A", "Y"]) if c.x == 920][0]
    assert shared.y1 - shared.y0 == 420
    assert all(y - 85 >= shared.y0 + tech.DIFF_LICON_ENC for y in shared.licon_ys)


@pytest.mark.parametrize("gap, conflict", [(170, False), (165, True)])
def test_gap_just_past_li3(gap, conflict):
    a = (0, 0, 170, 170)
    b = (170 + gap, 0, 340 + gap, 170)
    dist, dx, dy, rect = route._gap(a, b)
    assert (dist < tech.LI1_SPACE) == conflict
    assert route._gap(b, a)[0] == dist


def test_gap_diagonal_is_euclidean_either_order():
    a = (0, 0, 170, 170)
    b = (230, 340, 400, 510)          # 60 across, 170 up: 180 apart
    assert round(route._gap(a, b)[0]) == 180
    assert round(route._gap(b, a)[0]) == 180


def test_pad_keeps_poly_space_to_the_next_column():
    a = shapes.poly_pad(690, 1530, 150)
    b = shapes.poly_pad(1150, 1530, 150)
    assert route._gap(a, b)[0] < tech.POLY_SPACE      # same row: the router must stagger
    c = shapes.poly_pad(1150, 2210, 150)
    assert route._gap(a, c)[0] >= tech.POLY_SPACE     # other row: clear


def test_fixed_bands_are_frozen():
    """The band heights were proved by signoff's abutment check in step 1
    and are frozen (architecture, section 2): every cell abuts every other."""
    assert (tech.NWELL_Y0, tech.NWELL_Y1) == (2040, 4270)
    assert (tech.NSDM_Y0, tech.IMPLANT_Y, tech.PSDM_Y1) == (-190, 2410, 4270)
    assert (tech.LVTN_Y0, tech.LVTN_Y1) == (-190, 1700)
    assert tech.WELL_OVERHANG == 190
