# ------------------------------------------------------------------------------
# hyadlay.py  drawing primitives shared by Hyad's layout scripts
# ------------------------------------------------------------------------------
# Layers (IHP SG13G2 GDS numbers), the snapping grid, rectangles, the via stacks, a tie ring, a
# port label, and the kit's PCells made one at a time through KLayout and read into gdstk.
# Placing and wiring stay in each block's own script.
import fcntl
import os
import sys
import tempfile

import gdstk

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
WORK = os.path.join(ROOT, 'build', 'layout_work')

# ---- layers ---------------------------------------------------------------------
ACTIV, GATPOLY, NSD, CONT, PSD, NWELL = (1, 0), (5, 0), (7, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4, V4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPV1, TM1 = (36, 0), (129, 0), (125, 0), (126, 0)
# pin shapes and their texts, by metal
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}
M3PIN, M3TXT = PIN[M3], TXT[M3]

GRID = 0.005
RING = 0.3       # tie ring Activ width (Cont 0.16 + 2 x 0.07)
NW_OVER = 0.24   # NWell over an n-well tie (NW.e)


def q(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((q(min(x0, x1)), q(min(y0, y1))), (q(max(x0, x1)), q(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, a):
    rect(cell, layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def via1(cell, x, y):
    square(cell, V1, x, y, 0.19)
    square(cell, M1, x, y, 0.29)   # 0.05 all round (V1.c1)
    square(cell, M2, x, y, 0.29)   # 0.05 all round (M2.c1)


def via2(cell, x, y):
    square(cell, V2, x, y, 0.19)
    square(cell, M2, x, y, 0.29)
    square(cell, M3, x, y, 0.29)


def via3(cell, x, y):
    square(cell, V3, x, y, 0.19)
    square(cell, M3, x, y, 0.29)
    square(cell, M4, x, y, 0.29)


def via4(cell, x, y):
    square(cell, V4, x, y, 0.19)
    square(cell, M4, x, y, 0.29)
    square(cell, M5, x, y, 0.29)


def label(cell, layer, net, x0, y0, x1, y1):
    """A port: its pin shape on layer's pin purpose and its text at the shape's centre."""
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (q((x0 + x1) / 2), q((y0 + y1) / 2)),
                         layer=TXT[layer][0], texttype=TXT[layer][1]))


def ring(cell, box, tie):
    """A tie ring around box (x0, y0, x1, y1), inner edges on the box: Activ 0.3 wide, contacts
    every 0.5 um on its centre line, Metal1 0.26 over them; a substrate tie ('ptap') under pSD
    (0.03 over, pSD.c1), an n-well tie ('ntap') with the NWell 0.24 beyond. Returns the Metal1
    centre lines' x and y pairs."""
    x0, y0, x1, y1 = box
    ox0, oy0, ox1, oy1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    for a, b, c, d in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)):
        rect(cell, ACTIV, a, b, c, d)
    cx0, cy0, cx1, cy1 = x0 - RING / 2, y0 - RING / 2, x1 + RING / 2, y1 + RING / 2
    for a, b, c, d in ((cx0, cy0, cx1, cy0), (cx0, cy1, cx1, cy1), (cx0, cy0, cx0, cy1), (cx1, cy0, cx1, cy1)):
        rect(cell, M1, a - 0.13, b - 0.13, c + 0.13, d + 0.13)
        n = max(1, int((abs(c - a) + abs(d - b)) / 0.5))
        for k in range(n + 1):
            # centres on the grid, so that every contact is 0.16 wide (CntB.a1)
            square(cell, CONT, q(a + (c - a) * k / n), q(b + (d - b) * k / n), 0.16)
    if tie == 'ptap':
        rect(cell, PSD, ox0 - 0.03, oy0 - 0.03, ox1 + 0.03, y0 + 0.03)
        rect(cell, PSD, ox0 - 0.03, y1 - 0.03, ox1 + 0.03, oy1 + 0.03)
        rect(cell, PSD, ox0 - 0.03, oy0 - 0.03, x0 + 0.03, oy1 + 0.03)
        rect(cell, PSD, x1 - 0.03, oy0 - 0.03, ox1 + 0.03, oy1 + 0.03)
    else:
        rect(cell, NWELL, ox0 - NW_OVER, oy0 - NW_OVER, ox1 + NW_OVER, oy1 + NW_OVER)
    return (cx0, cx1), (cy0, cy1)


# ---- the kit's PCells ------------------------------------------------------------
def pack(spans, gap):
    """spans: [(net, lo, hi)] -> tracks, each a list of spans that keep gap clear between ends;
    first fit, in order of start, then end (the DAC's channel and the conveyor's)."""
    tracks = []
    for net, lo, hi in sorted(spans, key=lambda s: (s[1], s[2])):
        for t in tracks:
            if t[-1][2] + gap <= lo:
                t.append((net, lo, hi))
                break
        else:
            tracks.append([(net, lo, hi)])
    return tracks


def finish(lib, top, out, name, pins):
    """Write a block's GDS to out and print its size and its pins [(net, x, y)], left to right."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print('%s: %.2f x %.2f um = %.0f um2 -> %s' % (name, bx1 - bx0, by1 - by0,
                                                  (bx1 - bx0) * (by1 - by0), out))
    print('pins (bottom edge, left to right; centres in the cell):')
    for net, x, y in sorted(pins, key=lambda p: p[1]):
        print('  %-5s x %8.3f  y %8.3f' % (net, x, y))


def pcells(variants, path):
    """variants: {cell name: (PCell name, {parameter: value})}. Each is made by the kit's PCell
    library SG13_dev in KLayout, one at a time, copied into a plain cell of that name and written
    to path; returns {name: gdstk.Cell} read back from it."""
    k = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
    for p in (os.path.join(k, 'pycell4klayout-api', 'source', 'python'), k):
        if p not in sys.path:
            sys.path.insert(0, p)
    # The kit's PCell library writes and removes a fixed file in the temporary folder as it loads
    # (via_stack_code_pre.py), so two scripts that load it at once break each other (met when two
    # planted faults drew their copies' layouts together): one at a time, across processes.
    with open(os.path.join(tempfile.gettempdir(), 'hyad-pcells.lock'), 'w') as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _pcells(variants, path)


def _pcells(variants, path):
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)
    ly = pya.Layout()
    ly.dbu = 0.001
    keep = []
    for name in sorted(variants):
        kind, params = variants[name]
        pc = ly.create_cell(kind, 'SG13_dev', params)
        if pc is None:
            raise SystemExit('hyadlay: the kit gave no %s PCell for %s' % (kind, name))
        c = ly.create_cell(name)
        c.copy_tree(pc)
        keep.append(c.cell_index())
    opt = pya.SaveLayoutOptions()
    opt.clear_cells()
    for ci in keep:
        opt.add_cell(ci)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    ly.write(path, opt)
    return {c.name: c for c in gdstk.read_gds(path).cells}
