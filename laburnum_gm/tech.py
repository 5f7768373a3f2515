import math

import klayout.db as db

KIT = "sky130A"
GRID = 0.005  # x.1b manufacturing grid
DBU = 0.001

# LAYERS (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
}

# WELLS
NWELL_SPACE = 1.27                 # nwell.2a
DNWELL_WIDTH = 3.0                 # dnwell.2
NWELL_OVER_DNWELL_INSIDE = 1.03    # nwell.5a and nwell.6
NWELL_OVER_DNWELL_OUTSIDE = 0.4    # nwell.5a
NDIFF_SPACE_NWELL = 0.34           # diff/tap.9
NWELL_ENCLOSE_PDIFF = 0.18         # diff/tap.8
NWELL_ENCLOSE_NTAP = 0.18          # diff/tap.10
PTAP_SPACE_NWELL = 0.13            # diff/tap.11

# DIFFUSION AND TAP
GATE_WIDTH_MIN = 0.42              # diff/tap.2
IMPLANT_ENCLOSE_DIFF = 0.125       # nsd.5a and 5b, psd.5a and 5b

# XHIGH_PO RESISTOR
XHIGH_PO_WIDTH = 0.35
XHIGH_PO_LENGTH_MIN = 0.5          # lmin of Magic's sky130_fd_pr__res_xhigh_po_0p35 generator

# POLY
PFET_LVT_LENGTH_MIN = 0.35         # poly.1b
NFET_LENGTH_MIN = 0.15             # poly.1a
DIFF_EXTEND_GATE = 0.25            # poly.7
POLY_EXTEND_GATE = 0.13            # poly.8

# LICON
LICON_SIZE = 0.17                  # licon.1
LICON_SPACE = 0.17                 # licon.2
DIFF_ENCLOSE_LICON_END = 0.06      # licon.5c
TAP_ENCLOSE_LICON_END = 0.12       # licon.7
POLY_ENCLOSE_LICON = 0.05          # licon.8
POLY_ENCLOSE_LICON_END = 0.08      # licon.8a
NPC_ENCLOSE_POLY_LICON = 0.1       # licon.9
LICON_SPACE_GATE = 0.055           # licon.11
POLY_LICON_SPACE_PDIFF = 0.235     # licon.14 (Magic's value for p+ diffusion, held for n+ too)

# LI1
LI_ENCLOSE_LICON_END = 0.08        # li.5

# MCON AND MET1
MCON_SIZE = 0.17                   # ct.1
MCON_SPACE = 0.19                  # ct.2
MET1_WIDTH = 0.14                  # m1.1
MET1_ENCLOSE_MCON = 0.03           # m1.4
MET1_ENCLOSE_MCON_END = 0.06       # m1.5
MET1_AREA = 0.083                  # m1.6

# VIA AND MET2
VIA_SIZE = 0.15                    # via.1a
VIA_SPACE = 0.17                   # via.2
MET1_ENCLOSE_VIA = 0.055           # via.4a
MET1_ENCLOSE_VIA_END = 0.085       # via.5a
MET1_SPACE = 0.14                  # m1.2
MET2_WIDTH = 0.14                  # m2.1
MET2_SPACE = 0.14                  # m2.2
MET2_ENCLOSE_VIA = 0.055           # m2.4
MET2_ENCLOSE_VIA_END = 0.085       # m2.5
MET2_AREA = 0.0676                 # m2.6

# VIA2 AND MET3
VIA2_SIZE = 0.2                    # via2.1a
MET2_ENCLOSE_VIA2 = 0.04           # via2.4
MET2_ENCLOSE_VIA2_END = 0.085      # via2.4a
MET3_ENCLOSE_VIA2 = 0.065          # met3.4
MET3_SPACE = 0.3                   # met3.2

# LVTN
LVTN_ENCLOSE_GATE = 0.18           # lvtn.4b

# LATCH-UP
# LU.2, LU.2.1 and LU.3 allow 15 um from diffusion to a tap. Magic measures it from the tap's
# contacts, grown by 14.915 um (n-tap contacts in steps of 1.27 um, p-tap contacts in steps of
# 0.84 um), so that is the reach we hold.
LATCHUP_CONTACT_REACH = 14.915

# PROJECT CHOICES
SOURCE_DRAIN_LENGTH = 0.29         # licon.11 + licon.1 + licon.5c, rounded up as the kit's AS and PS assume


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit '{kit}': laburnum_gm draws for {KIT} only")


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def contact_row(start, stop, size, space, enclosure):
    """Origins of the most cuts of one size that fit between start and stop, centred on the grid."""
    room = stop - start - 2 * enclosure
    if room < size - 1e-9:
        return []
    count = int((room + space) / (size + space) + 1e-9)
    used = count * size + (count - 1) * space
    first = snap_down(start + enclosure + (room - used) / 2)
    return [round(first + index * (size + space), 6) for index in range(count)]


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)
