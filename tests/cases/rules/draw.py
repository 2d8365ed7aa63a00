#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw.py  small layouts with a known answer for rules/*.drc
# ------------------------------------------------------------------------------
# python3 tests/cases/rules/draw.py OUTDIR  writes one GDS per case (top cell: the case's name).
# Each case holds only the layers that its rule reads; the answer is in CASES.
import os
import sys

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3 = (8, 0), (10, 0), (30, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):                    # a 1 x 1 um substrate tie
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)


def latchup(cell, d):
    # an NMOS-like N+ region 2 um wide, its near edge d um right of a tie, and a PMOS-like P+
    # region in an n-well further out (P+ in n-well is no substrate tie: it must not count)
    tie(cell, 0, 0)
    box(cell, ACTIV, 1 + d, 0, 3 + d, 1)
    box(cell, NWELL, 0, 3, 40, 8)
    box(cell, ACTIV, 1, 4, 39, 5)
    box(cell, PSD, 0.8, 3.8, 39.2, 5.2)


def wide(cell, layer, w, gap, run, narrow=0.2):
    # a line w um wide and a narrow one beside it, gap um apart over run um
    box(cell, layer, 0, 0, run, w)
    box(cell, layer, 0, w + gap, run, w + gap + narrow)


def case_latchup_clean(c):
    latchup(c, 18.0)        # 18 um away: the far edge is at 20 um, just in reach


def case_latchup_far(c):
    latchup(c, 19.0)        # the region's far 1 um lies beyond 20 um


def case_wide_clean(c):
    wide(c, M1, 0.5, 0.22, 5.0)                 # M1.e: exactly 0.22
    wide(c, M2, 0.5, 0.24, 5.0)                 # M2.e: exactly 0.24 (M2 at y 10)
    c.polygons[-2:] = [p.translate(0, 10) for p in c.polygons[-2:]]
    wide(c, M1, 0.3, 0.18, 5.0)                 # 0.3 um is not wider than 0.3: M1.b alone
    c.polygons[-2:] = [p.translate(0, 20) for p in c.polygons[-2:]]
    wide(c, M2, 0.5, 0.21, 1.0)                 # a run of 1.0 um is not over 1.0
    c.polygons[-2:] = [p.translate(0, 30) for p in c.polygons[-2:]]
    wide(c, M3, 12.0, 0.6, 20.0)                # Mn.f: exactly 0.6 beside a 12 um line
    c.polygons[-2:] = [p.translate(0, 40) for p in c.polygons[-2:]]


def case_wide_m1(c):
    wide(c, M1, 0.5, 0.20, 5.0)                 # M1.e: 0.20 < 0.22 (M1.b's 0.18 is met)


def case_wide_m2(c):
    wide(c, M2, 0.5, 0.22, 5.0)                 # M2.e: 0.22 < 0.24 (M2.b's 0.21 is met)


def case_wide_m3_f(c):
    wide(c, M3, 12.0, 0.5, 20.0)                # M3.f: 0.5 < 0.6 beside a 12 um line


# case: {script: {rule: markers expected}}; a rule not listed expects none
CASES = {
    'latchup_clean': {'latchup': {}},
    'latchup_far': {'latchup': {'LU.b': 1}},
    'wide_clean': {'widemetal': {}},
    'wide_m1': {'widemetal': {'M1.e': 1}},
    'wide_m2': {'widemetal': {'M2.e': 1}},
    'wide_m3_f': {'widemetal': {'M3.e': 0, 'M3.f': 1}},
}


def draw(outdir):
    os.makedirs(outdir, exist_ok=True)
    paths = {}
    for name in CASES:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell(name)
        globals()['case_' + name](cell)
        paths[name] = os.path.join(outdir, name + '.gds')
        lib.write_gds(paths[name])
    return paths


if __name__ == '__main__':
    for name, path in draw(sys.argv[1]).items():
        print(name, path)
