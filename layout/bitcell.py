# ============================================================================
# bitcell.py   the 6T bitcell, the tap row and the 16-cell array of a column
# ============================================================================
# The cell is point-symmetric (180 degrees about its centre): an ndiff strip
# on each side holds the access and pull-down devices, the central nwell
# stripe holds both pull-ups, the cross-coupling is in li and the two access
# gates are contacted up to one met2 wordline across the cell at mid-height.
# Contacts on the cell's bottom and top edges are drawn whole, centred on the
# edge, so that a cell and its mirror image share them exactly (bl, blb, vss
# and vdd); wells and implants stop at the edges, where the next cell or a
# tap row continues them. The array stacks cells mirrored in pairs between
# tap rows.
#
# Usage: python layout/bitcell.py [OUTDIR]   writes OUTDIR/bitcell.gds and
# OUTDIR/array.gds (default build/gds).

import os
import sys

import gdstk

import rules
from rules import rect

W = rules.COLUMN_W
CELL_H = 1.70           # cell pitch in y; the wordline contact's spacing to the
                        # pull-up diffusion (0.235, poly contact to pdiff) sets it
HALF = 0.085            # half a contact

# Horizontal positions (left half; the right half is the left turned 180 degrees)
ND_X = 0.70             # left ndiff strip centre, under the bl track
ND_PD = (0.47, 0.93)    # pull-down part, W 0.46
ND_AC = (0.49, 0.91)    # access part, W 0.42
PD_X = (1.45, 1.87)     # left pull-up diffusion, W 0.42 (0.18 inside the nwell)
PD_C = 1.66             # its centre
NWELL_X = (1.27, 2.73)  # 0.34 from both ndiff strips
SDM_X = 1.2             # nsdm / psdm boundary, both 0.125 or more past the diffusions
WL_X = 1.185            # wordline poly contact: 0.19 from the ndiff strip
OVER = 0.125            # diffusion past an edge contact (0.085 + 0.04)

# Vertical positions, from the cell's bottom edge (T = CELL_H)
PD_GATE = (0.14, 0.29)  # pull-down gate, L 0.15, 0.055 from the edge contact
PU_GATE = (0.14, 0.44)  # pull-up gate, L 0.30
Q_ND_Y = 0.43           # storage-node contact on the ndiff strip
JOG_Y = 0.54            # ndiff narrows 0.25 past the pull-down gate (poly.7)
Q_PD_Y = 0.58           # storage-node contact on the pull-up drain
PD_TOP = 0.705          # pull-up drain end, 0.04 past its contact


def draw_bitcell(lib):
    """The 6T cell, origin bottom-left, W x CELL_H; returns (cell, height, ports)."""
    T = CELL_H
    c = lib.new_cell("bitcell")

    def both(layer, x0, y0, x1, y1):
        # a shape of the left half and its 180 degree image
        rect(c, layer, x0, y0, x1, y1)
        rect(c, layer, W - x0, T - y0, W - x1, T - y1)

    def sq(layer, x, y):
        both(layer, x - HALF, y - HALF, x + HALF, y + HALF)

    # --- diffusion: ndiff strip, wide under the pull-down, narrow under the access
    both("diff", ND_PD[0], -OVER, ND_PD[1], JOG_Y)
    both("diff", ND_AC[0], JOG_Y, ND_AC[1], T + OVER)
    both("diff", PD_X[0], -OVER, PD_X[1], PD_TOP)

    # --- poly
    # qb gate: pull-down (L 0.15) and pull-up (L 0.30) of the left inverter,
    # running on to its contact under the right pull-up
    both("poly", ND_PD[0] - 0.13, PD_GATE[0], 2.505, PD_GATE[1])
    both("poly", PD_X[0] - 0.13, PU_GATE[0], PD_X[1] + 0.13, PU_GATE[1])
    both("poly", 2.175, 0.105, 2.505, 0.375)          # contact pad, 0.21 from the mirror cell's
    both("poly", PD_X[1] + 0.13, PD_GATE[1], 2.175, 0.375)  # fills the notch (poly.2)
    # access gate (L 0.30) near the top, led down to the wordline contact so
    # that it stays 0.21 from the other gate's contact pad
    both("poly", ND_AC[0] - 0.13, T - 0.44, 1.285, T - 0.14)
    both("poly", 1.02, T - 0.585, 1.285, T - 0.44)
    both("poly", 1.02, T - 0.855, 1.35, T - 0.585)
    # one npc over both poly contacts of a side (closer than npc.2 apart),
    # reaching the edge where the mirror cell's npc continues it
    both("npc", 1.0, T - 0.905, 1.845, T)

    # --- contacts (licon)
    sq("licon", ND_X, 0.0)          # vss, shared with the cell below
    sq("licon", ND_X, Q_ND_Y)       # q on ndiff
    sq("licon", ND_X, T)            # bl, shared with the cell above
    sq("licon", PD_C, 0.0)          # vdd, shared
    sq("licon", PD_C, Q_PD_Y)       # q on pdiff
    sq("licon", 2.34, 0.24)         # qb gate poly
    sq("licon", WL_X, T - 0.72)     # wordline poly

    # --- li
    both("li", 0.03, -HALF, ND_X + HALF + 0.08, HALF)          # vss to the vss track, under bl
    both("li", ND_X - HALF - 0.08, Q_ND_Y - HALF, PD_C + HALF, Q_ND_Y + HALF)  # q across
    both("li", PD_C - HALF, Q_ND_Y - HALF, PD_C + HALF, T - 0.155)  # q up to the right inverter's gate
    both("li", PD_C - HALF - 0.08, T - 0.325, PD_C + HALF + 0.08, T - 0.155)
    both("li", ND_X - HALF, T - 0.165, ND_X + HALF, T + 0.165)  # bl
    both("li", PD_C - HALF, -0.165, PD_C + HALF, 0.165)         # vdd
    both("li", WL_X - HALF, T - 0.89, WL_X + HALF, T - 0.55)    # wordline

    # --- mcon and met1
    sq("mcon", 0.115, 0.0)
    sq("mcon", ND_X, T)
    sq("mcon", PD_C, 0.0)
    sq("mcon", WL_X, T - 0.72)
    both("met1", 0.0, -0.145, 0.23, 0.145)                     # vss track pad
    both("met1", ND_X - 0.115, T - 0.145, ND_X + 0.115, T + 0.145)  # bl track pad
    both("met1", PD_C - 0.115, -0.145, 2.115, 0.145)           # vdd, over to its track
    wy = T / 2
    both("met1", WL_X - 0.13, min(wy - 0.16, T - 0.865), WL_X + 0.13, max(wy + 0.16, T - 0.575))
    both("via", WL_X - 0.075, wy - 0.075, WL_X + 0.075, wy + 0.075)
    rect(c, "met2", 0.0, wy - 0.13, W, wy + 0.13)              # wordline across the cell
    rules.tracks(c, 0.0, T)

    # --- wells and implants
    rect(c, "nwell", NWELL_X[0], 0.0, NWELL_X[1], T)
    both("nsdm", 0.0, 0.0, SDM_X, T)
    rect(c, "psdm", SDM_X, 0.0, W - SDM_X, T)

    ports = [("bl", "met1", ND_X, wy), ("blb", "met1", W - ND_X, wy),
             ("wl", "met2", 0.5, wy), ("vdd", "met1", 2.0, wy), ("vss", "met1", 0.1, wy)]
    return c, T, ports


def draw_tap_row(lib, nwell_bottom=True, nwell_top=True, name=None):
    """A tap row W wide: substrate taps tied to both vss tracks (li to the
    tracks, met2 from vss_left to vss_right) and a well tap in the nwell stripe tied to
    vdd. nwell_bottom / nwell_top: the nwell reaches that edge, where a cell's
    edge contacts abut; elsewhere it stays rules.EDGE_KEEP['nwell'] inside."""
    # tap centre from an edge: past a cell's edge diffusion (0.125) by 0.27 (+0.01),
    # or 0.18 inside an nwell that starts 0.65 in
    lo = 0.55 if nwell_bottom else rules.EDGE_KEEP["nwell"] + 0.18 + 0.145
    hi = 0.55 if nwell_top else rules.EDGE_KEEP["nwell"] + 0.18 + 0.145
    h = round(lo + hi, 4)
    ym = lo
    if name is None:
        name = "tap_row_%d%d" % (nwell_bottom, nwell_top)
    c = lib.new_cell(name)

    def sq(layer, x, y):
        rect(c, layer, x - HALF, y - HALF, x + HALF, y + HALF)

    rules.tracks(c, 0.0, h)
    # a substrate tap on each side of the nwell stripe (the stripe cuts the
    # substrate of the column in two), li to the vss track of its side; the
    # mcons sit 0.2 in from the sides so that the li clears the next column's
    rect(c, "tap", 0.45, ym - 0.145, 0.95, ym + 0.145)
    sq("licon", ND_X, ym)
    rect(c, "li", 0.115, ym - HALF, ND_X + HALF + 0.08, ym + HALF)
    sq("mcon", 0.20, ym)
    rect(c, "tap", 3.23, ym - 0.145, 3.66, ym + 0.145)
    sq("licon", 3.445, ym)
    rect(c, "li", 3.445 - HALF - 0.08, ym - HALF, W - 0.115, ym + HALF)
    sq("mcon", W - 0.20, ym)
    # vss_left joined to vss_right in met2; vias on the mcons, 0.2 in from the
    # sides so that they clear the next column's by via.2
    rect(c, "met1", 0.0, ym - 0.16, 0.33, ym + 0.16)
    rect(c, "met1", W - 0.33, ym - 0.16, W, ym + 0.16)
    rect(c, "via", 0.125, ym - 0.075, 0.275, ym + 0.075)
    rect(c, "via", W - 0.275, ym - 0.075, W - 0.125, ym + 0.075)
    rect(c, "met2", 0.0, ym - 0.13, W, ym + 0.13)
    # well tap right of the pull-up column, li to an mcon under the vdd track
    rect(c, "tap", 2.12, ym - 0.145, 2.55, ym + 0.145)
    sq("licon", 2.335, ym)
    rect(c, "li", 1.915, ym - HALF, 2.50, ym + HALF)
    sq("mcon", 2.0, ym)
    rect(c, "met1", 1.885, ym - 0.145, 2.115, ym + 0.145)

    # nwell: full height where cells abut, else 0.65 in
    n0 = 0.0 if nwell_bottom else rules.EDGE_KEEP["nwell"]
    n1 = h if nwell_top else h - rules.EDGE_KEEP["nwell"]
    rect(c, "nwell", NWELL_X[0], n0, NWELL_X[1], n1)
    # implants: nsdm bands at the edges where cells abut (around their edge
    # ndiff), psdm between them around the substrate taps; psdm over the left
    # pull-up's edge pdiff; nsdm around the well tap. The right psdm starts at
    # x 3.10, 0.38 from the corner of the cell's psdm (psd.2).
    b0 = 0.0 if nwell_bottom else rules.EDGE_KEEP["psdm"]
    b1 = h if nwell_top else h - rules.EDGE_KEEP["psdm"]
    m0 = 0.25 if nwell_bottom else b0
    m1 = h - 0.25 if nwell_top else b1
    for x0, x1 in ((0.0, SDM_X), (3.10, W)):
        if nwell_bottom:
            rect(c, "nsdm", x0, 0.0, x1, 0.25)
        if nwell_top:
            rect(c, "nsdm", x0, h - 0.25, x1, h)
        rect(c, "psdm", x0, m0, x1, m1)
    rect(c, "psdm", SDM_X, b0, 1.995, b1)
    rect(c, "nsdm", 1.995, b0, 3.10, b1)

    ports = [("vss", "met1", 0.1, ym), ("vdd", "met1", 2.0, ym)]
    return c, h, ports


def stack(lib, name, cell, tap_bot, tap_mid, tap_top, n):
    """tap row, cells 0..n/2-1, tap row, cells n/2..n-1, tap row; odd cells are
    the even ones mirrored about their shared edge. Returns (cell, height, ports)."""
    T = CELL_H
    top = lib.new_cell(name)
    y = 0.0
    wl_y = []
    rows = [(tap_bot, None)]
    for i in range(n):
        if i == n // 2:
            rows.append((tap_mid, None))
        rows.append((cell, i))
    rows.append((tap_top, None))
    for item, i in rows:
        if i is None:
            top.add(gdstk.Reference(item[0], (0.0, y)))
            y += item[1]
        else:
            if i % 2 == 0:
                top.add(gdstk.Reference(item[0], (0.0, y)))
            else:
                top.add(gdstk.Reference(item[0], (0.0, y + T), x_reflection=True))
            wl_y.append(round(y + T / 2, 4))
            y += T
    h = round(y, 4)
    ports = [("bl", "met1", ND_X, h / 2), ("blb", "met1", W - ND_X, h / 2)]
    ports += [("wl%d" % i, "met2", 0.5, wl_y[i]) for i in range(n)]
    ports += [("vdd", "met1", 2.0, h / 2), ("vss", "met1", 0.1, h / 2)]
    return top, h, ports


def draw_array(lib, cell=None):
    """The column's 16 cells between three tap rows; returns (cell, height, ports)."""
    if cell is None:
        cell = draw_bitcell(lib)
    tap_bot = draw_tap_row(lib, nwell_bottom=False, nwell_top=True, name="tap_row_bottom")
    tap_mid = draw_tap_row(lib, nwell_bottom=True, nwell_top=True, name="tap_row_middle")
    tap_top = draw_tap_row(lib, nwell_bottom=True, nwell_top=False, name="tap_row_top")
    return stack(lib, "array", cell, tap_bot, tap_mid, tap_top, 16)


def _write(lib, top, ports, path):
    for net, layer, x, y in ports:
        rules.label(top, net, layer, x, y)
    lib.write_gds(path)


if __name__ == "__main__":
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)

    lib = gdstk.Library()
    cell, h, ports = draw_bitcell(lib)
    _write(lib, cell, ports, os.path.join(outdir, "bitcell.gds"))
    print("bitcell %.3f x %.3f um" % (W, h))

    lib = gdstk.Library()
    arr, h, ports = draw_array(lib)
    _write(lib, arr, ports, os.path.join(outdir, "array.gds"))
    print("array height %.3f um" % h)
