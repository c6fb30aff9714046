TEMPLATE_VERSION = "egmull-template-1"
KIT = "sky130A"
GRID = 5                     # manufacturing grid, nm

# ---- site, rows and tracks --------------------------------------------
SITE_NAME = "egmull_site"
SITE_W = 460                 # one site; li1/met2 vertical track pitch
CELL_H = 4080                # 12 met1 tracks of 340
TRACK_PITCH = 340            # met1 (and li1) horizontal track pitch
TRACK0 = 170                 # first horizontal track centre
NTRACKS = 12
HALF_COL = 230               # routing columns: x = HALF_COL * j
PIN_COL0 = 230               # signal pins sit on x = 230 + 460 k

def track_y(t):
    return TRACK0 + TRACK_PITCH * t


RAIL_TRACK_VGND = 0          # track 0 and 11 lie under the rails
RAIL_TRACK_VPWR = NTRACKS - 1
SIGNAL_TRACKS = range(1, NTRACKS - 1)

# ---- rails -------------------------------------------------------------
RAIL_MET1_W = 480            # met1 rail, centred on the cell edge
RAIL_LI1_W = 170             # li1 under the rail (li.1)

# ---- layer widths, spacings, enclosures ----------------------------------
# Geometry in nm.  Rules as named in "SkyWater SKY130 PDK documentation:
# Design rules", section "Periphery rules".
LI1_W = 170                  # li.1
LI1_SPACE = 170              # li.3
LI1_LICON_END = 80           # li.5: enclosure of licon by one of two adjacent li1 sides
MET1_W = 140                 # m1.1
MET1_SPACE = 140             # m1.2
MET1_MCON_ENC = 30           # m1.4
MET1_MCON_END = 60           # m1.5: one of two adjacent sides
CONTACT = 170                # licon.1 and ct.1: square licon and mcon
LICON_SPACE = 170            # licon.2
MCON_SPACE = 190             # ct.2
POLY_W = 150                 # poly.1a
POLY_SPACE = 210             # poly.2
POLY_ENDCAP = 130            # poly.8: extension of poly beyond diffusion
POLY_LICON_ENC = 50          # licon.8
POLY_LICON_END = 80          # licon.8a: one of two adjacent sides
DIFF_LICON_ENC = 40          # licon.5a
DIFF_LICON_END = 60          # licon.5c: one of two adjacent sides
# licon.11a allows 0.050 inside areaid.sc, but Magic's full rules apply
# licon.11 (0.055) to every device, and sign-off runs both decks.
LICON_GATE_SPACE = 55        # licon.11
DIFF_SPACE = 270             # difftap.3
NPC_ENC = 100                # licon.15: npc enclosure of poly licon
TAP_LICON_END = 125          # licon.7 (0.12) on the tap's ends; 0.17 x 0.42 meets Magic's least tap area (0.07011)
IMPLANT_TAP_ENC = 130        # n/psd.5b (0.125) rounded up so that n/psd.7 (0.13) holds at the island edge
WELL_OVERHANG = 190          # n-well past each cell side, so a lone fill_1 meets nwell.1 (0.84)
MIN_W = 420                  # narrowest transistor with a model (difftap.2 is 0.36 in areaid.sc)
MIN_L = 150                  # poly.1a

# ---- transistor rows ----------------------------------------------------
# n fingers sit with their bottom edge on N_DIFF_Y0, p fingers with their top
# edge on P_DIFF_Y1.  The diffusion licons sit on the track centres inside
# each finger.
N_DIFF_Y0 = 385              # licon on track 1 enclosed by 40 (licon.5a)
N_DIFF_YMAX = 1255           # licon.14: 190 below the n gate-contact licon
P_DIFF_YMIN = 2540           # n/psd.7: 130 above the implant edge
P_DIFF_Y1 = 3780             # poly end 3910: 340 from the flipped row's (poly.2)
WN_MAX = N_DIFF_YMAX - N_DIFF_Y0   # 870
WP_MAX = P_DIFF_Y1 - P_DIFF_YMIN   # 1240

# The li1 stripe over a row's S/D licons keeps to these tracks, clear of the
# gate pad rows' neighbours.
STRIPE_TRACKS = {"n": (1, 2), "p": (8, 9, 10), "ptap": (1, 2), "ntap": (9, 10)}

# Gate contacts: a poly pad on one of two rows of the middle channel.  Pads on
# the same row in neighbouring columns break poly.2 (190 apart), so the router
# staggers them.
GATE_ROW_TRACK = {"n": 4, "p": 6}   # y 1530 and 2210
POLY_PAD_HALF_X = CONTACT // 2 + POLY_LICON_ENC      # 135
POLY_PAD_HALF_Y = CONTACT // 2 + POLY_LICON_END      # 165

# S/D columns and gates: gate k of a device sits on x = 230 + 460 c; its
# S/D contacts on x = 460 c.  Contacted pitch 0.17 + 2 x 0.055 + 0.15 = 0.43
# (licon.1, licon.11, poly.1a) fits the 0.46 site.
SD_DIFF_EXT = CONTACT // 2 + DIFF_LICON_END          # 145: diffusion past an end contact's centre
BREAK_COLUMNS = 2            # free columns between two diffusions (2 x 145 + 270 <= 460 x 2)
GATE_L_MAX_ONE_COLUMN = SITE_W - CONTACT - 2 * LICON_GATE_SPACE   # 180


def gate_columns(l_nm):
    """Number of site columns a gate of length l occupies."""
    k = 1
    while SITE_W * k - CONTACT - 2 * LICON_GATE_SPACE < l_nm:
        k += 1
    return k


# ---- fixed bands: the same heights in every cell, full width -----------
# Frozen after the abutment check of step 1 (architecture, section 2).
NWELL_Y0 = 2040              # difftap.9: 340 above the tallest n finger (1255 + 340 <= 2040);
                             # difftap.8: 180 below the p fingers (2040 + 180 <= 2540)
NWELL_Y1 = CELL_H + WELL_OVERHANG   # overhangs the top edge so flipped rows merge wells
IMPLANT_Y = 2410             # nsdm below, psdm above.  n/psd.5a: 2410 - 125 >= 1255;
                             # n/psd.7: pdiff 130 above; licon.9: 115 above the p pad licon
NSDM_Y0 = -WELL_OVERHANG
PSDM_Y1 = CELL_H + WELL_OVERHANG
LVTN_Y0 = -WELL_OVERHANG
LVTN_Y1 = 1700               # lvtn.4b: 180 above n fingers (1255 + 180); lvtn.3a: 180 below p gates;
                             # kept clear of the n-well (lvtn.10)
NPC_ROWS = {"n": (1345, 1715), "p": (2025, 2395)}   # licon.15 around each pad row's licon;
                             # npc.4: 90 above n gates; npc.2: rows 310 apart

# ---- tap_1: ties VNB to VGND and VPB to VPWR ----------------------------
# Each tap is as wide as its licon (x = 230) and extends 120 past it on the
# vertical ends (licon.7); its implant island encloses it by IMPLANT_TAP_ENC.
TAP_HALF_X = CONTACT // 2

# ---- GDS layers (layer, datatype) -------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "areaid.standardc": (81, 4),
}

# ---- devices -----------------------------------------------------------
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")
