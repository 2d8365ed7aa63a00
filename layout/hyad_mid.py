#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad_mid.py  layout of the mid-rail: NMOS diode stack and its feed resistor
# ------------------------------------------------------------------------------
# Draws cells/hyad_mid.spice and writes build/gds/hyad_mid.gds (or the path given). Hyad
# architecture, sections 3 and 7.5.
#
# The stack. Twenty units (w 20, l 10, ng 4), a finger row each, in two columns of ten inside one
# substrate ring: XN1 to XN10 down the left column, XN11 to XN20 up the right one (its rows upside
# down), so that each series node is one Metal1 track in the channel between two rows and n10
# crosses the bottom channel. All gates are VMID: each row's fingers are joined by a poly bar on
# the row's gate side, contacted in the gap between the columns onto one Metal2 column.
# Matching: the twenty units are one device on one gate in series (the diode's W/L and gate area
# set VMID and its 1/f), so no unit is compared with another; every unit has the same finger
# direction and the same neighbours' pitch, and none needs a dummy. A substrate tie crosses the
# ring between rows 5 and 6 (LU.b: a row's middle is 21 um from the ring's sides).
# The feed. XR1 is the kit's rhigh PCell in eight serial segments of 53.75 um (430 um in all),
# straight, no bends: the kit's LVS reads a segment's body as drawn, where a bend would add w or
# more to l (signoff help drawn). Its own substrate ring is VSS, the schematic's body terminal.
# Both of its ends are at its foot: VMID on the left joins the stack's Metal2 column, VDD on the
# right goes down on Metal3.
# Ports on Metal3 at the bottom edge, left to right: VMID, VSS, VDD.
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyadlay import (ACTIV, CONT, GATPOLY, M1, M2, M3, PSD, ROOT, WORK,  # noqa: E402
                     finish, label, pcells, q, rect, ring, via1, via2)

# ---- the unit and its PCell -------------------------------------------------
UNIT = ('nmos', {'w': '20u', 'l': '10u', 'ng': 4})
UW, UH = 41.82, 5.0                 # the PCell's Activ: four 10 um fingers, 5 um each
SD_X = [0.15, 10.53, 20.91, 31.29, 41.67]   # its diffusions' Metal1 strips (centres)
EVEN = [SD_X[0], SD_X[2], SD_X[4]]  # ends and middle: the unit's source
ODD = [SD_X[1], SD_X[3]]            # the two between: its drain
FINGER0, FINGERN = 0.34, 41.48      # first finger's left edge, last finger's right edge

NSEG, LSEG = 8, 53.75               # XR1: 8 x 53.75 um = 430 um, w 1 um
RES = ('rhigh', {'w': '1u', 'l': '%gu' % LSEG, 'b': 0, 'NumberOfSegments': NSEG,
                 'SegmentConnection': 'Serial', 'SegmentSpacing': '2u'})
RES_W = (NSEG - 1) * 2.0 + 1.0      # bodies' extent in x
RES_FOOT = -0.28                    # both free ends' Metal1 centre below the bodies (even NSEG)

# ---- spacings (kit rules, with margin) --------------------------------------
MARGIN = 0.6        # Activ to the ring's inner edge, left and right
MID = 2.4           # gap between the columns: two gate contacts and the VMID column
CH = 1.6            # channel: a poly bar (0.36), a track, poly ends 0.94 apart (Gat.b)
CH_TIE = 2.4        # the channel with the substrate tie across it
CH_END = 1.7        # top and bottom channels, to the ring's inner edge
BAR = (0.12, 0.48)  # poly bar from the Activ edge: 0.12 clear of Activ (Gat.d 0.07)
TIE_AT = 5          # the tie lies under row level 5
STUB = 0.08         # half width of a diffusion's Metal1 stub (the PCell's strip)
PIN_H = 0.6
LEVELS = 10


def level_heights():
    """Channel heights from the top: top channel, between levels 1..10, bottom channel."""
    hs = [CH_END]
    for k in range(1, LEVELS):
        hs.append(CH_TIE if k == TIE_AT else CH)
    hs.append(CH_END)
    return hs


def build(out):
    os.makedirs(WORK, exist_ok=True)
    names = {'hyad_mid_nmos_w20_l10_ng4': UNIT,
             'hyad_mid_rhigh_w1_l%s_s%d' % (('%g' % LSEG).replace('.', 'p'), NSEG): RES}
    cells = pcells(names, os.path.join(WORK, 'hyad_mid_pcells.gds'))
    lib = gdstk.Library('hyad_mid', unit=1e-6, precision=1e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell('hyad_mid')
    unit = cells['hyad_mid_nmos_w20_l10_ng4']
    res = [c for n, c in cells.items() if 'rhigh' in n][0]

    # ---- rows: y of each level's Activ, top down (ring inner top at y = 0) ----
    hs = level_heights()
    ytop = []                    # Activ top of each level
    y = 0.0
    for k in range(LEVELS):
        y -= hs[k]
        ytop.append(q(y))
        y -= UH
    ybox0 = q(y - hs[-1])        # ring inner bottom
    xa = MARGIN                  # left column's Activ
    xb = q(xa + UW + MID)        # right column's Activ
    xm = q(xa + UW + MID / 2)    # VMID's Metal2 column
    box = (0.0, ybox0, q(xb + UW + MARGIN), 0.0)
    ring(top, box, 'ptap')

    def stub(x, y0, y1):
        rect(top, M1, x - STUB, y0, x + STUB, y1)

    def track(x0, x1, y):
        rect(top, M1, x0 - STUB, y - 0.13, x1 + STUB, y + 0.13)

    gate_ys = []
    for k in range(LEVELS):
        yt, yb = ytop[k], q(ytop[k] - UH)
        # left column: XN(k+1), drain (odd) up, source (even) down, poly bar above
        top.add(gdstk.Reference(unit, (xa, yb)))
        y0, y1 = yt + BAR[0], yt + BAR[1]
        rect(top, GATPOLY, xa + FINGER0, y0, xa + UW + 0.8, y1)
        gate_ys.append((xa + UW + 0.6, (y0 + y1) / 2))
        # right column: XN(20-k), upside down: drain (odd) down, source (even) up, bar below
        top.add(gdstk.Reference(unit, (xb, yt), x_reflection=True))
        y0, y1 = yb - BAR[1], yb - BAR[0]
        rect(top, GATPOLY, xb - 0.8, y0, xb + FINGERN, y1)
        gate_ys.append((xb - 0.6, (y0 + y1) / 2))
    for xc, yc in gate_ys:          # contact, Metal1 to the column, Via1
        rect(top, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        rect(top, M1, min(xc, xm) - 0.145, yc - 0.145, max(xc, xm) + 0.145, yc + 0.145)
        via1(top, xm, yc)

    # ---- series nodes: one Metal1 track a channel in each column -----------------
    ring_m1_top = 0.15               # the ring's Metal1 centre lines, 0.15 outside its inner edges
    ring_m1_bot = ybox0 - 0.15
    # top channel: XN1's drain on VMID (a track joined to the column), XN20's source to the ring
    yv = q(ytop[0] + 0.95)
    for x in ODD:
        stub(xa + x, ytop[0], yv)
    track(xa + ODD[0], xm, yv)
    via1(top, xm, yv)
    for x in EVEN:
        stub(xb + x, ytop[0], ring_m1_top)
    ycol_top = yv
    tie_y = None
    for k in range(LEVELS - 1):
        yb_up = q(ytop[k] - UH)      # upper row's Activ bottom
        yt_lo = ytop[k + 1]          # lower row's Activ top
        if k + 1 == TIE_AT:
            ya_t, yb_t = yt_lo + 1.75, yt_lo + 0.65
            tie_y = q(yt_lo + 1.2)
        else:
            ya_t, yb_t = yt_lo + 1.0, yt_lo + 0.6
        # left: upper row's source down, lower row's drain up (over its bar)
        for x in EVEN:
            stub(xa + x, yb_up, ya_t)
        for x in ODD:
            stub(xa + x, yt_lo, ya_t)
        track(xa + EVEN[0], xa + EVEN[-1], ya_t)
        # right: upper row's drain down (over its bar), lower row's source up
        for x in ODD:
            stub(xb + x, yb_up, yb_t)
        for x in EVEN:
            stub(xb + x, yt_lo, yb_t)
        track(xb + EVEN[0], xb + EVEN[-1], yb_t)
    # bottom channel: XN10's source and XN11's drain, n10, across the gap
    ylast = q(ytop[-1] - UH)
    yn10 = q(ylast - 0.95)
    for x in EVEN:
        stub(xa + x, ylast, yn10)
    for x in ODD:
        stub(xb + x, ylast, yn10)
    track(xa + EVEN[0], xb + ODD[-1], yn10)

    # ---- the substrate tie across the ring under level 5 ---------------------------
    x0, _, x1, _ = box
    rect(top, ACTIV, x0, tie_y - 0.15, x1, tie_y + 0.15)
    rect(top, PSD, x0, tie_y - 0.18, x1, tie_y + 0.18)
    crossing = [xa + x for x in ODD] + [xb + x for x in ODD]   # drain stubs pass over it
    xs = [x0 - 0.15] + sorted(crossing) + [x1 + 0.15]
    for a, b in zip(xs[:-1], xs[1:]):
        a2 = a + (0.45 if a in crossing else 0.0)     # 0.18 clear of the stub (M1.b)
        b2 = b - (0.45 if b in crossing else 0.0)
        ca = a2 + (0.2 if a in crossing else 0.5)      # first contact clear of the ring's
        cb = b2 - (0.2 if b in crossing else 0.5)
        rect(top, M1, a2, tie_y - 0.13, b2, tie_y + 0.13)
        n = int((cb - ca) / 0.5)
        for i in range(n + 1):
            xc = q(ca + i * (cb - ca) / max(n, 1))
            rect(top, CONT, xc - 0.08, tie_y - 0.08, xc + 0.08, tie_y + 0.08)

    # ---- the feed resistor, in its own substrate ring to the right ----------------
    ylink = yn10 - 0.0               # VMID's Metal2 link runs at n10's height (no Via1 on it)
    rx = q(box[2] + 0.3 + 1.0 + 0.3 + 1.0)      # ring, 1 um apart, ring, 1 um to the body
    ry = q(ylink - RES_FOOT)         # bodies' foot: the free ends land on the link's height
    top.add(gdstk.Reference(res, (rx, ry)))
    rbox = (q(rx - 1.0), q(ry - 0.61 - 1.0), q(rx + RES_W + 1.0), q(ry + LSEG + 0.61 + 1.0))
    ring(top, rbox, 'ptap')
    # the two rings joined on Metal1 (both VSS) at the top and the bottom of the resistor's
    for yj in (rbox[1] + 2.0, rbox[3] - 2.0):
        rect(top, M1, box[2] + 0.15, yj - 0.13, rbox[0] - 0.15, yj + 0.13)
    x_vmid_end, x_vdd_end = rx + 0.5, rx + RES_W - 0.5
    via1(top, x_vmid_end, ylink)
    rect(top, M2, xm - 0.145, ylink - 0.145, x_vmid_end + 0.145, ylink + 0.145)
    rect(top, M2, xm - 0.145, ylink - 0.145, xm + 0.145, ycol_top + 0.145)    # VMID column

    # ---- ports: Metal3 columns to the bottom edge -----------------------------------
    ybot = q(min(ybox0, rbox[1]) - 0.3 - 1.0)
    pins = []

    def port(net, x, ystart, ylift=None):
        # ylift: a Via1 at (x, ylift) above, joined on Metal2 (no Via2 stacked on a Via1)
        if ylift is not None:
            via1(top, x, ylift)
            rect(top, M2, x - 0.145, ystart - 0.145, x + 0.145, ylift + 0.145)
        rect(top, M3, x - 0.145, ybot, x + 0.145, ystart + 0.145)
        via2(top, x, ystart)
        label(top, M3, net, x - 0.145, ybot, x + 0.145, ybot + PIN_H)
        pins.append((net, x, ybot + PIN_H / 2))

    port('VMID', xm, ylink)
    xvss = q(xm + 2.0)
    port('VSS', xvss, ring_m1_bot - 0.6, ring_m1_bot)
    port('VDD', x_vdd_end, ylink - 0.6, ylink)

    finish(lib, top, out, 'hyad_mid', pins)

if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds', 'hyad_mid.gds'))
