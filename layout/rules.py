# ============================================================================
# rules.py   SKY130 layers, the rule values the column's cells are drawn to,
#            and the column's frame that every block meets at its edges
# ============================================================================
# Values in um, from the SKY130 design rules that Magic's sky130A deck and the
# kit's KLayout deck check (rule names in the comments).

import gdstk

# GDS layer and datatype
LAYERS = {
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
    "boundary": (235, 4),
}

# text layers for port labels, on the metal's label purpose
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------
DIFF_W = 0.15          # difftap.1
DIFF_S = 0.27          # difftap.3
POLY_W = 0.15          # poly.1a
POLY_S = 0.21          # poly.2
POLY_ENDCAP = 0.13     # poly.8, gate poly past diffusion
SD_EXT = 0.25          # poly.7, diffusion past gate poly
POLY_DIFF_S = 0.075    # poly.4
CONT = 0.17            # licon.1, mcon size
LICON_S = 0.17         # licon.2
LICON_DIFF_ENC = 0.04  # licon.5a (0.06 on one pair of sides, licon.5c)
LICON_POLY_ENC = 0.05  # licon.8 (0.08 on one pair of sides, licon.8a)
LICON_GATE_S = 0.055   # licon.11, diffusion contact to gate poly
POLY_LICON_DIFF_S = 0.19  # licon.14, poly contact to diffusion
NPC_ENC = 0.1          # npc around a poly contact
LI_W = 0.17            # li.1
LI_S = 0.17            # li.3
LI_ENC_END = 0.08      # li.5, on one pair of sides of a licon
LI_AREA = 0.0561       # li.6
MCON_S = 0.19          # ct.2
MET1_W = 0.14          # met1.1
MET1_S = 0.14          # met1.2
MET1_ENC = 0.03        # met1.4 (0.06 on one pair of sides, met1.5)
MET1_AREA = 0.083      # met1.6
VIA = 0.15             # via.1a
VIA_S = 0.17           # via.2
VIA_ENC = 0.055        # via.4a, met1 and met2 (0.085 on one pair of sides)
MET2_W = 0.14          # met2.1
MET2_S = 0.14          # met2.2
MET2_AREA = 0.0676     # met2.6
VIA2 = 0.20            # via2.1a
VIA2_S = 0.20          # via2.2
VIA2_MET2_ENC = 0.04   # via2.4 (0.085 on one pair of sides, via2.4a)
VIA2_MET3_ENC = 0.065  # met3.4
MET3_W = 0.30          # met3.1
MET3_S = 0.30          # met3.2
NWELL_W = 0.84         # nwell.1
NWELL_S = 1.27         # nwell.2a
NWELL_PDIFF_ENC = 0.18 # difftap.8
NWELL_NDIFF_S = 0.34   # difftap.9
IMPLANT_ENC = 0.125    # nsd.5a, psd.5a around diffusion
IMPLANT_W = 0.38       # nsd.1, psd.1
IMPLANT_S = 0.38       # nsd.2, psd.2

# ----------------------------------------------------------------------------
# Column frame
# ----------------------------------------------------------------------------
# Every block is COLUMN_W wide and abuts the next in y. Nets that run along
# the column are met1 tracks at fixed x that reach each block's top and
# bottom edges; nets that run across the sixteen columns are met2 lines from
# x = 0 to x = COLUMN_W. Away from the tracks, nothing comes closer to a
# block's top or bottom edge than EDGE_KEEP names, so any two blocks abut
# cleanly.

COLUMN_W = 4.0

TRACKS = {                       # met1, (x0, x1)
    "vss_left": (0.00, 0.20),
    "bl": (0.63, 0.77),
    "vdd": (1.90, 2.10),
    "blb": (3.23, 3.37),
    "vss_right": (3.80, 4.00),
}

DIN_TRACK = (0.85, 1.15)         # met3, from the write driver to the column's bottom edge
DOUT_TRACK = (2.85, 3.15)        # met3, from the sense amplifier to the column's bottom edge

EDGE_KEEP = {                    # least distance from a top or bottom edge
    "nwell": 0.65,               # half of nwell.2a
    "diff": 0.32,                # implants 0.125 past diffusion stay 0.19 in
    "tap": 0.32,
    "nsdm": 0.19,                # half of nsd.2
    "psdm": 0.19,
    "poly": 0.11,
    "li": 0.09,
    "met1": 0.07,                # except the TRACKS
    "met2": 0.07,
    "met3": 0.15,                # except DIN_TRACK and DOUT_TRACK
}


def rect(cell, layer, x0, y0, x1, y1):
    """One rectangle on a named layer; corners in any order."""
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def label(cell, text, layer, x, y):
    """A port label on a metal's label purpose."""
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


def tracks(cell, y0, y1, names=TRACKS):
    """The frame's met1 tracks from y0 to y1."""
    for name in names:
        x0, x1 = TRACKS[name]
        rect(cell, "met1", x0, y0, x1, y1)
