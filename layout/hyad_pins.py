#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad_pins.py  layout of the pin defaults: five pull-downs and QT0's pull-up
# ------------------------------------------------------------------------------
# Draws cells/hyad_pins.spice and writes build/gds/hyad_pins.gds (or the path given). Hyad
# architecture, section 7.3.
#
# Each series stack (l 1 then four l 8, w 1, one gate NB) is one Activ strip whose devices share
# their diffusions, drawn upright: its pin end at the foot, VSS at the head, its gates joined by a
# poly bar on its left, contacted below the foot onto the NB track.
# Matching: the five pull-down stacks and the pull-up's sink (the same stack into GU) stand in one
# row, all the same way up at one pitch, with a dummy stack (every terminal on VSS) at each end, in
# one substrate ring: F3 F2 F1 F0 QT1 and the sink, in that order, between the dummies. The
# PMOS diode and its copy are one strip in an n-well ring on VDD: GU | diode | VDD | copy | QT0,
# the two mirrored about their shared VDD diffusion.
# Ports on Metal3 at the bottom edge, left to right: NB F3 F2 F1 F0 QT1 VSS QT0 VDD.
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyadlay import (CONT, GATPOLY, M1, M2, M3, PSD, ROOT, WORK,  # noqa: E402
                     finish, label, pcells, q, rect, ring, via1, via2)

# ---- devices: the PCells and a strip of them --------------------------------
VARIANTS = {'hyad_pins_nmos_w1_l1': ('nmos', {'w': '1u', 'l': '1u', 'ng': 1}),
            'hyad_pins_nmos_w1_l8': ('nmos', {'w': '1u', 'l': '8u', 'ng': 1}),
            'hyad_pins_pmos_w1_l8': ('pmos', {'w': '1u', 'l': '8u', 'ng': 1})}
PULL = [('nmos', 1), ('nmos', 8), ('nmos', 8), ('nmos', 8), ('nmos', 8)]   # foot (pin) to head (VSS)
PUP = [('pmos', 8)] * 4                       # GU | XGUA | gua | XGUB | VDD | XUQ0A | uq0 | XUQ0B | QT0
SHARE = 0.3                                   # neighbours overlap by one contacted diffusion

# ---- spacings (kit rules, with margin) --------------------------------------
PITCH = 2.2         # strip to strip: bar, gate ends 0.43 apart (Gat.b1 0.25), Activ 1.2 apart
BAR = (1.13, 1.49)  # poly bar left of the strip's Activ (0.13 clear, Gat.d 0.07), 0.36 wide
FOOT = 2.8          # strip foot to the ring's inner edge: bar contact, pin vias, NB track
HEAD = 0.7          # strip head to the ring's inner edge
MARGIN = 0.6
GAP = 2.4           # ring to ring: the n-well 0.24 past its ring, 2.16 from the ptap (NW.b1 1.8)
PIN_H = 0.6
Y_BAR_CONT = -0.45  # below the foot: the bar's contact
Y_PIN_V1 = -0.9     # the pin's Via1 (the GU link's height)
Y_PIN_V2 = -1.5     # the pin's Via2, where its Metal3 column starts
Y_NB = -2.2         # the NB track


def strip_len(devs):
    return sum(l + 0.68 for _, l in devs) - SHARE * (len(devs) - 1)


def diff_ys(devs):
    """Centres of the strip's contacted diffusions, foot to head, from the foot."""
    ys, x = [0.15], 0.0
    for _, l in devs:
        x += l + 0.68
        ys.append(q(x - 0.15))
        x -= SHARE
    return ys


def place_strip(top, cells, devs, X, Y0):
    """Devices upright, Activ x in [X - 1, X], from y = Y0 up; the gate bar on the left, with its
    contact and Metal1 pad below the foot at (X - 1.31, Y0 - 0.45). Returns the last gate's top."""
    y = 0.0
    for kind, l in devs:
        c = cells['hyad_pins_%s_w1_l%d' % (kind, l)]
        top.add(gdstk.Reference(c, (X, Y0 + y), rotation=math.pi / 2))
        y += l + 0.68 - SHARE
    ylast = Y0 + y + SHARE - 0.34
    xb = X - (BAR[0] + BAR[1]) / 2
    rect(top, GATPOLY, X - BAR[1], Y0 + Y_BAR_CONT - 0.2, X - BAR[0], ylast)
    rect(top, CONT, xb - 0.08, Y0 + Y_BAR_CONT - 0.08, xb + 0.08, Y0 + Y_BAR_CONT + 0.08)
    rect(top, M1, xb - 0.145, Y0 + Y_BAR_CONT - 0.145, xb + 0.145, Y0 + Y_BAR_CONT + 0.145)
    return ylast


def build(out):
    os.makedirs(WORK, exist_ok=True)
    cells = pcells(VARIANTS, os.path.join(WORK, 'hyad_pins_pcells.gds'))
    lib = gdstk.Library('hyad_pins', unit=1e-6, precision=1e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell('hyad_pins')
    pins = []
    Y0 = 0.0
    L = strip_len(PULL)
    ys = diff_ys(PULL)

    # ---- the NMOS row ---------------------------------------------------------
    row = ['dummy', 'F3', 'F2', 'F1', 'F0', 'QT1', 'GU', 'dummy']
    X = [q(2.1 + k * PITCH + 1.0) for k in range(len(row))]   # Activ right edges
    box = (0.0, q(Y0 - FOOT), q(X[-1] + 0.18 + MARGIN), q(Y0 + L + HEAD))
    ring(top, box, 'ptap')
    y_ring_top, y_ring_bot = box[3] + 0.15, box[1] - 0.15
    for x, net in zip(X, row):
        place_strip(top, cells, PULL, x, Y0)
        xc, xb = x - 0.5, x - (BAR[0] + BAR[1]) / 2
        # head: VSS to the ring
        rect(top, M1, xc - 0.08, Y0 + ys[-1] - 0.08, xc + 0.08, y_ring_top)
        if net == 'dummy':
            # every diffusion, and the bar, on VSS through one Metal1 line up the strip
            rect(top, M1, xc - 0.08, Y0 + Y_BAR_CONT, xc + 0.08, y_ring_top)
            rect(top, M1, xb - 0.145, Y0 + Y_BAR_CONT - 0.145, xc + 0.08, Y0 + Y_BAR_CONT + 0.145)
            continue
        # bar to the NB track
        rect(top, M1, xb - 0.1, Y0 + Y_NB, xb + 0.1, Y0 + Y_BAR_CONT)
        via1(top, xb, Y0 + Y_NB)
        # foot: the pin (or GU) down to its Via1
        rect(top, M1, xc - 0.08, Y0 + Y_PIN_V1, xc + 0.08, Y0 + ys[0] + 0.08)
        via1(top, xc, Y0 + Y_PIN_V1)
        if net != 'GU':
            rect(top, M2, xc - 0.145, Y0 + Y_PIN_V2, xc + 0.145, Y0 + Y_PIN_V1)
            pins.append((net, xc, Y0 + Y_PIN_V2))
    xnb = X[0] - 0.5
    rect(top, M2, xnb - 0.145, Y0 + Y_NB - 0.145, X[-2] - (BAR[0] + BAR[1]) / 2 + 0.145, Y0 + Y_NB + 0.145)
    pins.append(('NB', xnb, Y0 + Y_NB))
    xvss = X[-1] - 0.5
    via1(top, xvss, y_ring_bot)
    rect(top, M2, xvss - 0.145, y_ring_bot - 0.6, xvss + 0.145, y_ring_bot)
    pins.append(('VSS', xvss, y_ring_bot - 0.6))

    # ---- the PMOS strip ---------------------------------------------------------
    XP = q(box[2] + 0.3 + GAP + 0.3 + 2.1 + 1.0)
    pbox = (q(XP - 1.0 - 2.1), box[1], q(XP + 0.18 + MARGIN), box[3])
    ring(top, pbox, 'ntap')
    rect(top, PSD, pbox[0] + 0.2, pbox[1] + 0.2, pbox[2] - 0.2, pbox[3] - 0.2)
    place_strip(top, cells, PUP, XP, Y0)
    pys = diff_ys(PUP)
    xc, xb = XP - 0.5, XP - (BAR[0] + BAR[1]) / 2
    # foot: GU, the diode's drain joined to its gate bar, down to the link's Via1
    rect(top, M1, xc - 0.08, Y0 + Y_PIN_V1, xc + 0.08, Y0 + pys[0] + 0.08)
    rect(top, M1, xc - 0.145, Y0 + Y_PIN_V1, xc + 0.145, Y0 + Y_BAR_CONT + 0.145)   # no notch
    rect(top, M1, xb - 0.145, Y0 + Y_BAR_CONT - 0.145, xc + 0.08, Y0 + Y_BAR_CONT + 0.145)
    via1(top, xc, Y0 + Y_PIN_V1)
    rect(top, M2, X[-2] - 0.5, Y0 + Y_PIN_V1 - 0.145, xc, Y0 + Y_PIN_V1 + 0.145)    # GU link
    # middle: the shared source on VDD, to the ring's right side
    ym = Y0 + pys[2]
    rect(top, M1, XP - 0.1, ym - 0.08, pbox[2] + 0.28, ym + 0.08)
    # head: QT0, up to Via1 and Via2, then down on Metal3
    yq1, yq2 = Y0 + pys[-1] + 0.6, Y0 + pys[-1] + 1.2
    rect(top, M1, xc - 0.08, Y0 + pys[-1] - 0.08, xc + 0.08, yq1)
    via1(top, xc, yq1)
    rect(top, M2, xc - 0.145, yq1, xc + 0.145, yq2)
    pins.append(('QT0', xc, yq2))
    yp_ring_bot = pbox[1] - 0.15
    xvdd = XP + 0.35    # 0.85 from QT0's column, its pad 0.3 clear of the ring's corner
    via1(top, xvdd, yp_ring_bot)
    rect(top, M2, xvdd - 0.145, yp_ring_bot - 0.6, xvdd + 0.145, yp_ring_bot)
    pins.append(('VDD', xvdd, yp_ring_bot - 0.6))

    # ---- ports: Via2 and a Metal3 column to the bottom edge ------------------------
    ybot = q(box[1] - 0.3 - 1.0)
    centres = []
    for net, x, ystart in pins:
        via2(top, x, ystart)
        rect(top, M3, x - 0.145, ybot, x + 0.145, ystart + 0.145)
        label(top, M3, net, x - 0.145, ybot, x + 0.145, ybot + PIN_H)
        centres.append((net, x, ybot + PIN_H / 2))

    finish(lib, top, out, 'hyad_pins', centres)

if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds', 'hyad_pins.gds'))
