from . import tech

H = tech.HALF_COL


def li1_node(x, y):
    h = tech.LI1_W // 2
    return (x - h, y - h, x + h, y + h)


def li1_wire(x0, y0, x1, y1):
    h = tech.LI1_W // 2
    return (min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def met1_wire(x0, y0, x1, y1):
    h = tech.MET1_W // 2
    return (min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def contact(x, y):
    h = tech.CONTACT // 2
    return (x - h, y - h, x + h, y + h)


def met1_mcon_pad(x, y):
    """m1.4 on all sides, m1.5 (0.06) on the two sides along the track."""
    hx = tech.CONTACT // 2 + tech.MET1_MCON_END
    hy = tech.CONTACT // 2 + tech.MET1_MCON_ENC
    return (x - hx, y - hy, x + hx, y + hy)


def licon_stripe_li1(x, ylo, yhi):
    """li1 over a column of licons from centre ylo to centre yhi (li.5 on the ends)."""
    h = tech.LI1_W // 2
    e = tech.CONTACT // 2 + tech.LI1_LICON_END
    return (x - h, ylo - e, x + h, yhi + e)


def poly_pad(x, y, l):
    hx = max(tech.POLY_PAD_HALF_X, l // 2)
    return (x - hx, y - tech.POLY_PAD_HALF_Y, x + hx, y + tech.POLY_PAD_HALF_Y)


def li1_pad(x, y):
    return licon_stripe_li1(x, y, y)


def rail_li1(width, y):
    h = tech.RAIL_LI1_W // 2
    return (0, y - h, width, y + h)


def rail_met1(width, y):
    h = tech.RAIL_MET1_W // 2
    return (0, y - h, width, y + h)


def rail_mcon_xs(width):
    return list(range(tech.PIN_COL0, width, tech.SITE_W))


def gate_poly_extent(kind, y0, y1):
    """Poly over a finger with poly.8 endcaps."""
    return (y0 - tech.POLY_ENDCAP, y1 + tech.POLY_ENDCAP)
