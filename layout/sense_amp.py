# ============================================================================
# sense_amp.py   StrongARM sense amplifier with SR output latch, one column
# ============================================================================
# Rows from the bottom edge up (poly vertical, current along x):
#   vss bar | dout inverter (N, P, well tap beside the P) | vdd bar |
#   NAND latch (P, N) | ptap rail | output inverters (N, P) | ntap |
#   pre_set with pre_bl (one row) | sae line | latch pfets | latch nfets |
#   tail | vss bar | input pair
# The one substrate tap rail, between the NAND nfets and the output
# inverter nfets, is within 15 um of every nfet. The dout and NAND pfets
# have their own nwell and tap; one nwell from the output inverter pfets
# to the latch pfets is tapped by the ntap rail under the pre_set row.
# The StrongARM rows are mirrored about the column's centre line x = 2.0,
# the bl half on the left, the blb half on the right.
# sae is the frame's met2 line, run through the precharge gate pads just
# above the pre_set row; one met2 line on the centre line takes it up to
# the tail, whose gate pads sit right above the latch nfets.
# bl and blb come down their tracks only to the input gates at the top.

import os
import sys

import gdstk

import rules
from rules import rect

W_COL = rules.COLUMN_W
C = rules.CONT            # licon and mcon size
HC = C / 2


def g5(v):
    """Snap to the 5 nm manufacturing grid."""
    return round(round(v / 0.005) * 0.005, 3)


class Draw:
    """Rectangles on named layers, with a few contact stacks."""

    def __init__(self, cell):
        self.cell = cell

    def r(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, g5(x0), g5(y0), g5(x1), g5(y1))

    # diffusion contacts in a column over y0..y1 (diffusion span), li over them
    def dcol(self, x, y0, y1, inset=0.06):
        span = y1 - y0 - 2 * inset
        n = max(1, int((span - C) / 0.34 + 1e-6) + 1)
        if n == 1:
            ys = [(y0 + y1) / 2]
        else:
            step = (span - C) / (n - 1)
            ys = [g5(y0 + inset + HC + i * step) for i in range(n)]
        for y in ys:
            self.r("licon", x - HC, y - HC, x + HC, y + HC)
        self.r("li", x - HC, ys[0] - HC - 0.08, x + HC, ys[-1] + HC + 0.08)
        return ys[0] - HC - 0.08, ys[-1] + HC + 0.08

    # poly contact: pad on poly, npc, li pad (ext 'y' or 'x')
    def pcon(self, x, y, ext="y"):
        self.r("licon", x - HC, y - HC, x + HC, y + HC)
        self.r("poly", x - HC - 0.05, y - HC - 0.08, x + HC + 0.05, y + HC + 0.08)
        self.r("npc", x - HC - 0.1, y - HC - 0.1, x + HC + 0.1, y + HC + 0.1)
        if ext == "y":
            self.r("li", x - HC, y - HC - 0.08, x + HC, y + HC + 0.08)
        else:
            self.r("li", x - HC - 0.08, y - HC, x + HC + 0.08, y + HC)

    # li to met1 (met1 pad big enough for met1.6 area)
    def mcon(self, x, y, tall=True):
        self.r("mcon", x - HC, y - HC, x + HC, y + HC)
        if tall:
            self.r("met1", x - HC - 0.03, y - HC - 0.1, x + HC + 0.03, y + HC + 0.1)
        else:
            self.r("met1", x - HC - 0.1, y - HC - 0.03, x + HC + 0.1, y + HC + 0.03)

    # met1 to met2
    def via(self, x, y):
        h = rules.VIA / 2
        self.r("via", x - h, y - h, x + h, y + h)
        self.r("met1", x - h - 0.055, y - h - 0.085, x + h + 0.055, y + h + 0.085)
        self.r("met2", x - h - 0.085, y - h - 0.055, x + h + 0.085, y + h + 0.055)

    # met2 to met3
    def via2(self, x, y):
        h = rules.VIA2 / 2
        self.r("via2", x - h, y - h, x + h, y + h)
        self.r("met2", x - h - 0.085, y - h - 0.04, x + h + 0.085, y + h + 0.04)
        self.r("met3", x - h - 0.065, y - h - 0.065, x + h + 0.065, y + h + 0.065)

    # one diffusion island: gates are (x0, x1) poly over y0..y0+w
    def island(self, x0, x1, y0, w, gates, conts, pext=(0.13, 0.13)):
        self.r("diff", x0, y0, x1, y0 + w)
        for g0, g1 in gates:
            self.r("poly", g0, y0 - pext[0], g1, y0 + w + pext[1])
        out = {}
        for cx in conts:
            out[cx] = self.dcol(cx, y0, y0 + w)
        return out

    # substrate or well tap strip, contacts along it, li over them
    def tap(self, x0, x1, y0, kind):
        h = 0.41
        self.r("tap", x0, y0, x1, y0 + h)
        yc = y0 + h / 2
        n = int((x1 - x0 - 0.24 - C) / 0.34) + 1
        step = (x1 - x0 - 0.24 - C) / (n - 1)
        xs = [g5(x0 + 0.12 + HC + i * step) for i in range(n)]
        for x in xs:
            self.r("licon", x - HC, yc - HC, x + HC, yc + HC)
        self.r("li", xs[0] - HC - 0.08, yc - HC, xs[-1] + HC + 0.08, yc + HC)
        return yc


def gate(xc, L):
    return (xc - L / 2, xc + L / 2)


def draw_sense_amp(lib):
    cell = lib.new_cell("sense_amp_core")
    d = Draw(cell)
    r = d.r
    M = lambda x: 2 * 2.0 - x          # mirror about the centre line

    def rail_vss(yc, reach=3.835):
        """li rail at yc joined to both vss tracks (two halves if reach < 2)."""
        # the mcons sit inside the tracks (0.03 in from their inner edges),
        # so no met1 pad reaches towards the signal lines
        r("li", 0.03, yc - HC, reach if reach < 2.0 else 3.97, yc + HC)
        if reach < 2.0:
            r("li", M(reach), yc - HC, 3.97, yc + HC)
        for x in (0.115, W_COL - 0.115):
            r("mcon", x - HC, yc - HC, x + HC, yc + HC)
        r("met1", 0.0, yc - HC - 0.06, 0.23, yc + HC + 0.06)
        r("met1", W_COL - 0.23, yc - HC - 0.06, W_COL, yc + HC + 0.06)

    def vdd_mcon(yc):
        """li to the vdd track at the centre line."""
        r("mcon", 2.0 - HC, yc - HC, 2.0 + HC, yc + HC)
        r("met1", 2.0 - HC - 0.03, yc - HC - 0.06, 2.0 + HC + 0.03, yc + HC + 0.06)

    ports = []
    sdm = []          # (layer, y0, y1) implant bands, full width
    wells = []        # (y0, y1) nwell bands, full width

    # ------------------------------------------------------------------
    # bottom vss li bar (the ptap rail above the NAND nfets, within
    # 15 um of every nfet, serves this row)
    # ------------------------------------------------------------------
    yc = 0.25
    rail_vss(yc)

    # ------------------------------------------------------------------
    # dout inverter: two fingers each side of a shared centre contact
    # ------------------------------------------------------------------
    yN = 0.53
    wN = 0.42
    gN = [gate(1.77, 0.15), gate(2.23, 0.15)]
    d.island(1.41, 2.59, yN, wN, gN, [1.555, 2.0, 2.445], pext=(0.13, 0.0))
    r("li", 2.0 - HC, yc, 2.0 + HC, yN + 0.1)          # source down to the rail
    sdm.append(("nsdm", 0.19, yN + wN + 0.125))
    yP = yN + wN + 0.57
    wP = 0.63
    gP = [gate(1.77, 0.18), gate(2.23, 0.18)]
    d.island(1.395, 2.605, yP, wP, gP, [1.54, 2.0, 2.46], pext=(0.0, 0.13))
    # gates: N poly up, P poly down, joined across the middle
    ymid = yN + wN + 0.375
    for (a0, a1), (b0, b1) in zip(gN, gP):
        r("poly", a0, yN + wN, a1, ymid + 0.075)
        r("poly", b0, ymid - 0.075, b1, yP)
    r("poly", 1.695, ymid - 0.075, 3.035, ymid + 0.075)   # bar to the q_n pad
    d.pcon(2.9, ymid, "y")
    d.mcon(2.9, ymid)
    # dout: drains of both fingers, N and P, then met2 to the met3 track
    r("li", 1.455, yN + 0.1, 1.64, yP + 0.3)
    r("li", 2.36, yN + 0.1, 2.545, yP + 0.3)
    ydo = yN + wN + 0.28
    r("li", 1.455, ydo - HC, 2.545, ydo + HC)
    d.mcon(2.445, ydo, tall=False)
    d.via(2.445, ydo)
    r("met2", 2.445, ydo - 0.13, 3.0, ydo + 0.13)
    d.via2(3.0, ydo)
    x0, x1 = rules.DOUT_TRACK
    r("met3", x0, 0.0, x1, ydo + 0.165)
    ports.append(("dout", "met3", 3.0, 0.1))
    wells_lo = yN + wN + 0.34 + 0.05
    # well tap for this nwell beside the dout pfet, in its own nsdm
    yt0 = yP
    d.tap(0.35, 1.125, yt0, "n")
    r("nsdm", 0.225, yN + wN + 0.125, 1.25, yt0 + 0.535)   # joins the nfet band
    r("psdm", 1.25, yP - 0.125, W_COL, yt0 + 0.535)
    sdm.append(("psdm", yt0 + 0.535, yP + wP + 0.135))

    # vdd li bar between the dout pfet and the NAND pfets
    yc = yP + wP + 0.275
    r("li", 0.715, yc - HC, M(0.715), yc + HC)
    vdd_mcon(yc)
    r("li", 2.0 - HC, yP + wP - 0.1, 2.0 + HC, yc)       # dout pfet source up
    r("li", 0.715, yt0 + 0.205, 0.885, yc)              # the well tap up
    ytap_top = yP + wP + 0.43

    # ------------------------------------------------------------------
    # NAND SR latch: P row below, N row above, shared poly a b | c d
    # ------------------------------------------------------------------
    yPc = ytap_top + 0.27
    wPc = 0.42
    La = 0.18
    ga = [gate(1.045, La), gate(1.505, La), gate(M(1.505), La), gate(M(1.045), La)]
    d.island(0.67, 3.33, yPc, wPc, ga, [0.815, 1.275, 2.0, M(1.275), M(0.815)],
             pext=(0.13, 0.0))
    for x in (0.815, 2.0, M(0.815)):                  # sources down to the rail
        r("li", x - HC, yc, x + HC, yPc + 0.1)
    wells.append((wells_lo, yPc + wPc + 0.25))
    sdm.append(("psdm", yP + wP + 0.135, yPc + wPc + 0.65))
    B = yPc + wPc + 1.3                                # N row bottom
    wNc = 0.64
    gb = [gate(1.045, 0.15), gate(1.505, 0.15), gate(M(1.505), 0.15), gate(M(1.045), 0.15)]
    d.island(0.685, 1.865, B, wNc, gb[:2], [0.83, 1.72], pext=(0.0, 0.13))
    d.island(M(1.865), M(0.685), B, wNc, gb[2:], [M(1.72), M(0.83)], pext=(0.0, 0.13))
    # 0.18 pfet part up to the gate's pad, 0.15 nfet part above it
    for (a0, a1), (b0, b1), ys in zip(gb, ga, (B - 0.525, B - 0.945, B - 0.525, B - 0.525)):
        r("poly", a0, ys, a1, B)
        r("poly", b0, yPc + wPc, b1, ys)
    sdm.append(("nsdm", yPc + wPc + 0.65, B + wNc + 0.135))
    # q: N drain (1.72) and P drain (1.275), round the b gate at level t
    r("li", 1.635, B - 0.19, 1.805, B + 0.1)
    r("li", 1.19, B - 0.19, 1.805, B - 0.02)
    r("li", 1.19, yPc + wPc - 0.1, 1.36, B - 0.02)
    r("li", M(1.805), B - 0.19, M(1.635), B + 0.1)
    r("li", M(1.805), B - 0.19, M(1.19), B - 0.02)
    r("li", M(1.36), yPc + wPc - 0.1, M(1.19), B - 0.02)
    # level u': q to the c gate pad, pads of a and d
    yu1 = B - 0.525
    d.pcon(2.25, yu1, "y")
    r("poly", 2.115, yu1 - 0.165, 2.585, yu1 + 0.165)
    r("li", 1.19, yu1 - HC, 2.25, yu1 + HC)
    d.pcon(0.6, yu1, "y")
    r("poly", 0.465, yu1 - 0.165, 1.135, yu1 + 0.165)
    d.mcon(0.6, yu1)
    d.pcon(M(0.6), yu1, "y")
    r("poly", M(1.135), yu1 - 0.165, M(0.465), yu1 + 0.165)
    d.mcon(M(0.6), yu1)
    # level u: q_n to the b gate pad, and down to the dout gate on met1
    yu = B - 0.945
    d.pcon(1.75, yu, "y")
    r("poly", 1.415, yu - 0.165, 1.885, yu + 0.165)
    r("npc", 1.565, yu - 0.185, 2.435, yu1 + 0.185)     # one npc over both pads
    r("li", 1.75, yu - HC, 2.985, yu + HC)
    d.mcon(2.9, yu, tall=False)
    r("met1", 2.83, ymid, 2.97, yu)
    # sources of the N row up to a vss li bar shared with the next N row
    # on a ptap rail shared with the next N row: the block's only
    # substrate tap, within 15 um of every nfet
    yNtop = B + wNc
    yc = d.tap(0.35, M(0.35), yNtop + 0.27, "p")
    rail_vss(yc)
    for x in (0.83, M(0.83)):
        r("li", x - HC, yNtop - 0.1, x + HC, yc)
    sdm.append(("psdm", yNtop + 0.135, yNtop + 0.815))
    ytap_top = yNtop + 0.68

    # ------------------------------------------------------------------
    # output inverters: set_inv/set_buf left, reset side mirrored
    # ------------------------------------------------------------------
    yNb = ytap_top + 0.27
    wNb = 0.42
    g2 = gate(0.725, 0.15)
    g1n = gate(1.39, 0.15)
    g1p = gate(1.39, 0.18)
    d.island(0.365, 1.765, yNb, wNb, [g2, g1n], [0.51, 1.05, 1.62], pext=(0.13, 0.0))
    d.island(M(1.765), M(0.365), yNb, wNb, [(M(g2[1]), M(g2[0])), (M(g1n[1]), M(g1n[0]))],
             [M(0.51), M(1.05), M(1.62)], pext=(0.13, 0.0))
    for x in (1.05, M(1.05)):
        r("li", x - HC, yc, x + HC, yNb + 0.1)
    sdm.append(("nsdm", ytap_top + 0.135, yNb + wNb + 0.3))
    yPb = yNb + wNb + 0.71
    # set_buf_p 0.42 and set_inv_p 0.84 share the vdd contact; the step in
    # the diffusion sits 0.1 from the narrow gate
    r("diff", 0.365, yPb, 0.9, yPb + 0.42)
    r("diff", 0.9, yPb, 1.765, yPb + 0.84)
    r("diff", M(0.9), yPb, M(0.365), yPb + 0.42)
    r("diff", M(1.765), yPb, M(0.9), yPb + 0.84)
    for x, h in ((0.51, 0.42), (1.05, 0.84), (1.62, 0.84)):
        d.dcol(x, yPb, yPb + h)
        d.dcol(M(x), yPb, yPb + h)
    yg1 = yPb + 0.84 + 0.355
    for gx, top in ((g2, yPb + 0.42 + 0.13), (g1p, yg1 + 0.075)):
        r("poly", gx[0], yPb, gx[1], top)
        r("poly", M(gx[1]), yPb, M(gx[0]), top)
    ymb = yNb + wNb + 0.355          # poly narrows from 0.18 to 0.15 here
    for gn, gp in ((g2, g2), (g1n, g1p)):
        r("poly", gn[0], yNb + wNb, gn[1], ymb)
        r("poly", gp[0], ymb, gp[1], yPb)
        r("poly", M(gn[1]), yNb + wNb, M(gn[0]), ymb)
        r("poly", M(gp[1]), ymb, M(gp[0]), yPb)
    wells.append((yNb + wNb + 0.44, None))
    sdm.append(("psdm", yNb + wNb + 0.3, None))
    # middle: set_latch_n (outer) and set (inner) tie N and P drains
    for x in (0.51, 1.62):
        r("li", x - HC, yNb + wNb - 0.1, x + HC, yPb + 0.1)
        r("li", M(x) - HC, yNb + wNb - 0.1, M(x) + HC, yPb + 0.1)
    yms = yNb + wNb + 0.355
    d.pcon(0.95, yms, "y")
    r("poly", 0.65, yms - 0.165, 1.085, yms + 0.165)
    r("li", 0.95, yms - HC, 1.62, yms + HC)
    d.pcon(M(0.95), yms, "y")
    r("poly", M(1.085), yms - 0.165, M(0.65), yms + 0.165)
    r("li", M(1.62), yms - HC, M(0.95), yms + HC)
    # set_latch_n and reset_latch_n down to the NAND pads on met1
    r("li", 0.425, yms - HC, 0.685, yms + HC)
    d.mcon(0.6, yms)
    r("met1", 0.53, yu1, 0.67, yms)
    r("li", M(0.685), yms - HC, M(0.425), yms + HC)
    d.mcon(M(0.6), yms)
    r("met1", M(0.67), yu1, M(0.53), yms)
    # set_n and reset_n arrive on met1 at pads above the P row
    yPbt = yPb + 0.84
    d.pcon(1.62, yg1, "y")
    r("poly", g1p[0], yg1 - 0.165, 1.755, yg1 + 0.165)
    d.mcon(1.62, yg1)
    d.pcon(M(1.62), yg1, "y")
    r("poly", M(1.755), yg1 - 0.165, M(g1p[0]), yg1 + 0.165)
    d.mcon(M(1.62), yg1)
    # vdd: sources up to an ntap rail
    y = yPbt + 0.64
    yc = d.tap(0.4, 3.6, y, "n")
    r("li", 0.965, yc - HC, 3.035, yc + HC)
    vdd_mcon(yc)
    for x in (1.05, M(1.05)):
        r("li", x - HC, yPbt - 0.1, x + HC, yc)
    sdm[-1] = ("psdm", sdm[-1][1], y - 0.135)
    sdm.append(("nsdm", y - 0.135, y + 0.41 + 0.135))
    ytap_top = y + 0.41
    wells[-1] = (wells[-1][0], ytap_top + 0.2)

    # one nwell from the output inverter pfets up to the latch pfets
    wells[-1] = (wells[-1][0], None)
    sdm.append(("psdm", ytap_top + 0.135, None))

    # ------------------------------------------------------------------
    # StrongARM pfets: pre_set/pre_reset, pre_bl/pre_blb, latch pfets
    # ------------------------------------------------------------------
    # one row: set_n | pre_set gate | vdd | pre_bl gate | drain_bl, the
    # pre_bl part 0.42 wide; the diffusion steps down 0.075 before the
    # pre_bl gate. The two gates are joined by a poly bar under the row;
    # the pre_bl gate goes on up to the sae pad in the notch over the
    # pre_bl part, where the sae met2 line runs, so the line up to the
    # tail is short.
    y5 = ytap_top + 0.335         # poly bar 0.055 from the ntap (poly.5)
    w5 = 0.84
    w6 = 0.42
    # sae pad: li 0.17 over the vdd bar, contact 0.235 from the pre_set
    # part and the latch pfets (licon.9); mcon and via sit between the
    # drain_bl met1 line and the vdd track, the via a little higher to
    # clear the vdd bar's mcon
    ye = y5 + 0.97
    XE = 1.695
    XV = 1.63
    ysae = ye + 0.04
    for X in ((lambda x: x), M):
        a_, b_ = sorted((X(0.675), X(1.375)))
        r("diff", a_, y5, b_, y5 + w5)
        a_, b_ = sorted((X(0.675), X(1.865)))
        r("diff", a_, y5, b_, y5 + w6)
        for g0, g1, top in ((0.96, 1.11, y5 + w5 + 0.13), (1.45, 1.6, ye - 0.165)):
            a_, b_ = sorted((X(g0), X(g1)))
            r("poly", a_, y5 - 0.28, b_, top)
        a_, b_ = sorted((X(0.96), X(1.6)))
        r("poly", a_, y5 - 0.28, b_, y5 - 0.13)
        x_ = X(XE)
        r("licon", x_ - HC, ye - HC, x_ + HC, ye + HC)
        a_, b_ = sorted((X(1.45), X(1.83)))
        r("poly", a_, ye - 0.165, b_, ye + 0.165)
        a_, b_ = sorted((X(1.53), X(1.86)))
        r("li", a_, ye - HC, b_, ye + HC)
        d.mcon(X(XV), ye)
        x_ = X(XV)
        r("via", x_ - 0.075, ysae - 0.075, x_ + 0.075, ysae + 0.075)
        r("met1", x_ - 0.13, ysae - 0.16, x_ + 0.13, ysae + 0.16)
        r("met2", x_ - 0.13, ysae - 0.16, x_ + 0.13, ysae + 0.16)
        d.dcol(X(0.82), y5, y5 + w5)
        d.dcol(X(1.74), y5, y5 + w6)
        # vdd contact above the step, li up to the vdd bar
        xv = X(1.25)
        r("licon", xv - HC, y5 + 0.42, xv + HC, y5 + 0.59)
        r("li", xv - HC, y5 + 0.34, xv + HC, y5 + 0.715)
        # drain_bl: li jog under the row to the met1 line at 1.54
        a_, b_ = sorted((X(1.455), X(1.825)))
        r("li", a_, y5, b_, y5 + 0.17)
        d.mcon(X(1.54), y5 + 0.085, tall=False)
        a_, b_ = sorted((X(1.19), X(1.54)))
        r("met1", a_, y5 - 0.03, b_, y5 + 0.2)
    r("npc", 1.51, ye - 0.185, M(1.51), ye + 0.185)   # one npc over both pads
    yv5 = y5 + 0.63
    r("li", 1.165, yv5 - HC, M(1.165), yv5 + HC)
    vdd_mcon(yv5)
    # set_n/reset_n from these drains down to the inverter pads on met1
    ysn = y5 + 0.2
    d.mcon(0.86, ysn)
    r("met1", 0.79, yg1, 0.93, ysn)
    r("met1", 0.79, yg1 - 0.07, 1.62, yg1 + 0.07)
    d.mcon(M(0.86), ysn)
    r("met1", M(0.93), yg1, M(0.79), ysn)
    r("met1", M(1.62), yg1 - 0.07, M(0.79), yg1 + 0.07)
    # the ntap rail under the precharge row taps this nwell too
    ydl = y5 - 0.03          # bottom of the drain_bl met1 lines

    # latch pfets: set_n | reset_n gate | vdd (merged centre) | set_n gate | reset_n
    y4 = y5 + 1.31                  # poly.2 between the pre and latch gates
    w4 = 1.0
    gL = (1.0, 1.15)
    gR = (M(1.15), M(1.0))
    r("diff", 0.715, y4, M(0.715), y4 + w4)
    lo, hi = d.dcol(0.86, y4, y4 + w4)
    d.dcol(M(0.86), y4, y4 + w4)
    for x in (1.29, 2.0, M(1.29)):
        d.dcol(x, y4, y4 + w4)
    # the three vdd contact columns share one diffusion, so no li joins
    # them: the reset_n run just above sees column ends, as set_n does below
    vdd_mcon(y4 + w4 / 2)
    sdm[-1] = ("psdm", sdm[-1][1], y4 + w4 + 0.3)
    wells[-1] = (wells[-1][0], y4 + w4 + 0.25)
    # cross-coupled gates, gap between the latch rows
    ya = y4 + w4 + 0.325
    yb = ya + 0.34
    d.pcon(1.35, ya, "x")
    r("poly", 1.0, ya - 0.165, 1.485, ya + 0.165)
    r("li", 1.35, ya - HC, M(0.86), ya + HC)
    d.pcon(M(1.35), yb, "x")
    r("poly", M(1.485), yb - 0.165, M(1.0), yb + 0.165)
    r("li", 0.86, yb - HC, M(1.35), yb + HC)
    # latch nfets right above the set_n run (no shield row: the extracted
    # set_n and reset_n loads still agree within 0.5 %)
    y3 = yb + 0.28
    w3 = 1.0
    for g in (gL, gR):
        r("poly", g[0], y4 - 0.13, g[1], y3)
    # latch nfets: set_n | reset_n gate | drain_bl   drain_blb | set_n gate | reset_n
    d.island(0.715, 1.435, y3, w3, [gL], [0.86, 1.29], pext=(0.0, 0.13))
    d.island(M(1.435), M(0.715), y3, w3, [gR], [M(1.29), M(0.86)], pext=(0.0, 0.13))
    # set_n / reset_n columns from the pre_set drain to the latch nfet
    r("li", 0.86 - HC, y5 + 0.1, 0.86 + HC, y3 + 0.1)
    r("li", M(0.86) - HC, y5 + 0.1, M(0.86) + HC, y3 + 0.1)
    sdm.append(("nsdm", y3 - 0.3, None))
    y3t = y3 + w3

    # ------------------------------------------------------------------
    # tail: two 0.5 fingers about the shared tail contact at x = 2.0, its
    # gate pads right on the gates just above the latch nfets (licon.14
    # from both diffusions), so the sae line on the centre line is short
    # ------------------------------------------------------------------
    yet = y3t + 0.275
    XT = 1.6
    y1 = yet + 0.275
    w1 = 0.5
    gt = [gate(1.77, 0.15), gate(2.23, 0.15)]
    d.island(1.41, 2.59, y1, w1, gt, [1.555, 2.0, 2.445], pext=(0.0, 0.13))
    for g, X in ((gt[0], XT), (gt[1], M(XT))):
        r("poly", g[0], yet - 0.075, g[1], y1)
        d.pcon(X, yet, "x")        # li clear of the drain_bl contacts below
        d.mcon(X, yet)

    # vss li bar in two halves over the tail, clear of the tail contact on
    # the centre line: the tail sources and the dummies reach vss here
    yc = y1 + w1 + 0.175
    rail_vss(yc, 1.64)
    for x in (1.555, M(1.555)):
        r("li", x - HC, y1 + w1 - 0.1, x + HC, yc)

    # ------------------------------------------------------------------
    # input pair: dummy | drain_bl | bl gate | tail | blb gate | drain_blb | dummy
    # ------------------------------------------------------------------
    y2 = y1 + w1 + 0.13 + 0.21 + 0.13   # poly.2 from the tail gates
    w2 = 2.0
    y2t = y2 + w2
    gi = [(1.52, 1.82), (M(1.82), M(1.52))]
    d.island(1.235, M(1.235), y2, w2, gi, [1.38, 2.0, M(1.38)], pext=(0.13, 0.13))
    for g in ((0.86, 1.16), (M(1.16), M(0.86))):
        r("poly", g[0], y2 - 0.13, g[1], y2t + 0.13)
    r("li", 2.0 - HC, y1 + w1 - 0.1, 2.0 + HC, y2 + 0.1)     # tail up to the pair
    # dummies at the outer ends of both latch rows and the input row: same
    # L and pitch, off the diffusion, one poly line through the latch rows
    # to the input dummy, tied to vss at the vss bar below the tail
    for sgn in (1, -1):
        X = (lambda x: x) if sgn > 0 else M
        lo_, hi_ = sorted((X(0.49), X(0.64)))
        r("poly", lo_, y4 - 0.13, hi_, y2 + 0.14)
        d.pcon(X(0.52), yc, "y")
        a_, b_ = sorted((X(0.49), X(1.16)))
        r("poly", a_, y2 - 0.13, b_, y2 + 0.14)
    # drain_bl: pre_bl drain, latch nfet source and input drain on one met1
    # line at x 1.26, kept 0.6 from the vdd track
    ydb = y3 + w3 / 2
    d.mcon(1.29, ydb)
    d.mcon(M(1.29), ydb)
    ydi = y2 + 0.3
    d.mcon(1.38, ydi, tall=False)
    r("met1", 1.19, ydl, 1.33, ydi + 0.115)
    d.mcon(M(1.38), ydi, tall=False)
    r("met1", M(1.33), ydl, M(1.19), ydi + 0.115)
    # bl and blb to the gates: equal li runs from each track, mirrored
    ygi = y2t + 0.275
    d.pcon(1.65, ygi, "x")
    r("poly", 1.52, y2t, 1.82, ygi)
    r("li", 0.615, ygi - HC, 1.65, ygi + HC)
    d.mcon(0.7, ygi)
    d.pcon(M(1.65), ygi, "x")
    r("poly", M(1.82), y2t, M(1.52), ygi)
    r("li", M(1.65), ygi - HC, M(0.615), ygi + HC)
    d.mcon(M(0.7), ygi)
    sdm[-1] = ("nsdm", sdm[-1][1], y2t + 0.3)

    # sae: the frame's met2 line runs through the precharge gate pads; one
    # met2 line on the centre line takes it up to a short mirrored arm at
    # the tail gate pads
    d.via(XT, yet)
    d.via(M(XT), yet)
    r("met2", 0.0, ysae - 0.07, W_COL, ysae + 0.07)
    r("met2", XT, yet - 0.07, M(XT), yet + 0.07)
    r("met2", 2.0 - 0.07, ysae, 2.0 + 0.07, yet)
    ports.append(("sae", "met2", 0.3, ysae))

    height = round(ygi + 0.28, 2)
    # implants and wells, full width
    for layer, a, b in sdm:
        r(layer, 0.0, a, W_COL, b)
    for a, b in wells:
        r("nwell", 0.0, a, W_COL, b)

    # frame tracks
    rules.tracks(cell, 0.0, height, ["vss_left", "vss_right"])
    # vdd track: full width at the edges, 0.14 under the sae met2 line
    r("met1", 1.9, 0.0, 2.1, yv5 + 0.145)
    r("met1", 1.93, yv5 + 0.145, 2.07, yet)
    r("met1", 1.9, yet, 2.1, height)
    for name in ("bl", "blb"):
        x0, x1 = rules.TRACKS[name]
        r("met1", x0, ygi - 0.1, x1, height)
    ports += [("bl", "met1", 0.7, height - 0.2), ("blb", "met1", 3.3, height - 0.2),
              ("vdd", "met1", 2.0, height - 0.2), ("vss", "met1", 0.1, height - 0.2)]
    ports = [(n, lay, round(x, 3), round(y, 3)) for n, lay, x, y in ports]
    return cell, height, ports


if __name__ == "__main__":
    outdir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("OUTDIR", "build/gds")
    os.makedirs(outdir, exist_ok=True)
    lib = gdstk.Library()
    core, h, ports = draw_sense_amp(lib)
    top = lib.new_cell("sense_amp")
    top.add(gdstk.Reference(core))
    for net, layer, x, y in ports:
        rules.label(top, net, layer, x, y)
    lib.write_gds(os.path.join(outdir, "sense_amp.gds"))
    print("height", h)
