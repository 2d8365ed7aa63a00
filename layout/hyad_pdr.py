#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad_pdr.py  layout of the photodiode-return conveyor
# ------------------------------------------------------------------------------
# Draws cells/hyad_pdr.spice and writes build/gds/hyad_pdr.gds (or the path given). Devices are
# the kit's PCells (SG13_dev nmos, pmos, cmim) through layout/hyadlay.py; placing and wiring are
# gdstk. Hyad architecture, section 7.5: "the sink and source units matched".
#
# Bands, top to bottom, each in its own tie ring:
#   P   every PMOS, n-well and ring on VDD: the feeder's stacks XFD and XFO (two rows, each row
#       half of each stack: one centroid), the twelve source units (three rows), the folded
#       cascode, the reference's cascode and the VC diode chain
#   M   the common gate XCG beside the VB replica XMR*, the reference and HP cascodes, and the
#       NB-gated stacks of VC and of the feeder's diode
#   U1  dummy strip, sink units 1 + 2, 3 + 4            (substrate rings on VSS, each under
#   U2  sink unit 5 + reference, HP + sink unit 6        28 um tall for LU.b; neighbouring
#   U3  sink units 7 + 8, 9 + 10, dummy strip            rings share one side)
# Matching:
#   - sink, HP sink and reference (twelve NMOS units): one array of six pairs of facing rows. A
#     unit's bottom (XSA, XSM: six 1 x 8 um fingers) is three cells of one XSA and one XSM finger,
#     interleaved with its pair's: a a b b | a a over b b a a | b b, each row's shield (XSB)
#     beside it. The reference is paired with sink unit 5 and HP with sink unit 6, in the two
#     middle pairs; the ten sink units lie five on each side of them; a dummy strip at each end.
#   - PMOS source (XPA/XPB 1..11 and the reference XPRA/XPRT): three rows of 4, 3 + the
#     reference, 4 units, each unit its 8 um bottom and 1 um top on one diffusion, neighbours
#     mirrored so that they share their VDD or X diffusion; the reference in the middle of the
#     middle row (the units' centroid in y, half a unit off in x), a dummy unit (gate, source and
#     drain on VDD) at each row's ends.
#   - XFD and XFO: the two six-device stacks side by side on one gate line: the upper row holds
#     XFD1-3 and XFO1-3 on one diffusion from their shared VDD, the lower row XFD4-6 and XFO4-6.
#   - VB replica XMRS/XMRC abuts the common gate XCG's row (one strip, z shared with XMRC).
# Every pin leaves its row on a Metal1 stub to a Metal2 track in the channel above or below
# (tracks packed by span, a row's gates on a poly line of their own); a net that leaves its
# channel, or is a port, gets one Metal3 column. The MIM XCVB (73 x 73 um) lies over the NMOS
# array: its bottom plate (Metal5, VMID) goes down through a Via4/Via3 pad inside its own plate,
# its top plate (TopMetal1, VB) through a TopMetal1 tab at its top edge onto a Metal5 island, a
# Via4/Via3 pad and VB's column. Ports on Metal3 at the bottom edge.
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyadlay import (CONT, GATPOLY, M1, M2, M3, M4, M5, PSD, RING, ROOT, TM1, TOPV1, V3, V4,  # noqa: E402
                     WORK, label, pack, pcells, q, rect, ring, square, via1, via2)

NAME = 'hyad_pdr'
TRACK = 0.6      # Metal2 track pitch: 0.29 via pads, 0.31 space
EDGE = 0.45      # row extent (poly line, pads) to the first track
SLOT = 0.8       # Metal3 column pitch
MARGIN = 0.6     # devices to the ring, left and right
SPAN_GAP = 0.6   # two nets on one track: ends this far apart
GAP_NP = 2.4     # substrate ring to n-well ring (NW.b1 margin, as the core)
PORTS = ['VDD', 'VSS', 'PDR', 'HP', 'NB', 'VMID']
CAP = 73.0       # XCVB: 73 x 73 um of MIM, 8.0 pF


def fmt(v):
    return ('%g' % v).replace('.', 'p')


# ---- devices ------------------------------------------------------------------
class Dev:
    """One PCell device of ng fingers (wf wide each) at x in its row. diff: ng + 1 diffusion
    nets, left to right, each (net, side) with side 'u' or 'd' for a pin or None for a diffusion
    wired by its neighbours alone. gate: (net, side, finger of the contact or None)."""

    def __init__(self, kind, wf, l, diff, gate):
        self.kind, self.wf, self.l, self.ng = kind, wf, l, len(diff) - 1
        self.diff, self.gate = diff, gate
        self.x = self.y = 0.0

    @property
    def var(self):
        return '%s_%s_w%s_l%s_ng%d' % (NAME, self.kind, fmt(self.wf * self.ng), fmt(self.l), self.ng)


def geometry(cell):
    """What the wiring needs of a PCell: width, diffusion columns, finger centres, poly ends."""
    acts = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (1, 0)]
    polys = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (5, 0)]
    m1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0)]
    cols = sorted({q((b[0][0] + b[1][0]) / 2) for b in m1})
    fingers = sorted({q((b[0][0] + b[1][0]) / 2) for b in polys})
    return {'width': max(b[1][0] for b in acts), 'cols': cols, 'fingers': fingers,
            'plx': [min(b[0][0] for b in polys), max(b[1][0] for b in polys)],
            'ptop': max(b[1][1] for b in polys), 'pbot': min(b[0][1] for b in polys),
            'dmid': q(sum((b[0][1] + b[1][1]) / 2 for b in m1) / len(m1))}


def place_row(devs, geo):
    """devs: [(Dev, gap)] left to right; gap 'share' abuts the device on the previous one's last
    diffusion (one contacted diffusion for both)."""
    x = devs[0][1]                     # a row may start off the band's left edge
    prev = None
    for d, gap in devs:
        if prev is not None:
            w = geo[prev.var]['width']
            x = prev.x + w - 0.3 if gap == 'share' else prev.x + w + gap
        d.x = q(x)
        prev = d
    return [d for d, _ in devs]


# ---- the netlist, drawn ---------------------------------------------------------
def nmos(wf, l, diff, gate):
    return Dev('nmos', wf, l, diff, gate)


def pmos(wf, l, diff, gate):
    return Dev('pmos', wf, l, diff, gate)


def sink_pair(a, b):
    """Two sink units interleaved on two rows that face each other across one channel. A unit
    is (drain of its shield, sk, ska); its bottom is three cells of two 1 x 8 um fingers, XSA
    (ska-VSS) and XSM (sk-ska) around its ska. Cells by row: a a b b | a a over b b a a | b b, so
    each unit's cells sit on both rows and at both ends; each row's shield beside its strips.
    The lower row lies 1 um to the right, so that no two pins of the rows meet in one column."""
    (da, ka, ma), (db, kb, mb) = a, b
    up = [(nmos(1, 8, [(ka, 'd'), (ma, 'd'), ('VSS', 'd'), (mb, 'd'), (kb, 'd')], ('NB', 'u', 0)), 0),
          (nmos(1, 8, [('VSS', 'd'), (ma, 'd'), (ka, 'd')], ('NB', 'u', None)), 0.8),
          (nmos(3, 4, [(ka, 'd'), (da, 'u'), (ka, 'd'), (da, 'u'), (ka, 'd')], ('NB', 'u', 0)), 0.8)]
    dn = [(nmos(1, 8, [(kb, 'u'), (mb, 'u'), ('VSS', 'u'), (ma, 'u'), (ka, 'u')], ('NB', 'd', 0)), 1.0),
          (nmos(1, 8, [('VSS', 'u'), (mb, 'u'), (kb, 'u')], ('NB', 'd', None)), 0.8),
          (nmos(3, 4, [(kb, 'u'), (db, 'd'), (kb, 'u'), (db, 'd'), (kb, 'u')], ('NB', 'd', 0)), 0.8)]
    return [up, dn]


def dummy_row(side):
    # the array's end: a strip as the units' bottom cells, every terminal on VSS
    other = 'd' if side == 'u' else 'u'
    return [(nmos(1, 8, [('VSS', side)] * 7, ('VSS', other, 0)), 0)]


def source_unit(drain, flip, gate='GP', mid=None):
    """XPA (w 2 l 8) and XPB (w 2 l 1) on one diffusion: VDD | A | mid | B | drain, or mirrored."""
    a = pmos(2, 8, [('VDD', 'd'), mid], (gate, 'u', 0))
    b = pmos(2, 1, [mid, (drain, 'd')], (gate, 'u', None))
    if flip:
        a.diff, b.diff = a.diff[::-1], b.diff[::-1]
        return [b, a]
    return [a, b]


def source_row(slots):
    """slots: 'D' (dummy), 'P' (a source unit into X) or 'R' (the reference's XPRA/XPRT). Slot k
    is mirrored for even k, so slots 2j and 2j+1 share their VDD diffusion and slots 2j+1 and
    2j+2 their drain, where the drains are one net; elsewhere a gap."""
    drain = {'D': 'VDD', 'P': 'X', 'R': 'pr'}
    out = []
    for k, s in enumerate(slots):
        devs = source_unit(drain[s], k % 2 == 0, gate='VDD' if s == 'D' else 'GP')
        if s == 'D':                   # dummy: gate, source and drain on VDD
            for d in devs:
                d.diff = [('VDD', 'd')] * 2
        gap = 0
        if k:
            gap = 'share' if k % 2 or drain[s] == drain[slots[k - 1]] else 0.8
        out += [(devs[0], gap), (devs[1], 'share')]
    return out


def rows():
    """Bands, each a list of rows, each a list of (Dev, gap); top to bottom."""
    P = [
        # XFD3-1 and XFO1-3 on one strip, their VDD shared in the middle
        [(pmos(0.15, 10, [('fd3', 'd'), None, None, ('VDD', 'u'), None, None, ('fo3', 'd')],
               ('G', 'u', 2)), 0)],
        # XFD4-6 (fd3 ... G, XFD6 the diode) and XFO4-6 (fo3 ... VB)
        [(pmos(0.15, 10, [('fd3', 'u'), None, None, ('G', 'd')], ('G', 'd', 2)), 0),
         (pmos(0.15, 10, [('VB', 'd'), None, None, ('fo3', 'u')], ('G', 'd', 0)), 0.8)],
        # the source units: 4 + 3 + 4 around the reference, dummies at the rows' ends
        source_row(['D', 'P', 'P', 'P', 'P', 'D']),
        source_row(['D', 'P', 'P', 'R', 'P', 'D']),
        source_row(['D', 'P', 'P', 'P', 'P', 'D']),
        # XCD1-5 from VDD, the folded cascode XHC (w 8 as four 2 um fingers), XPRB (two 2 um)
        [(pmos(0.5, 10, [('VDD', 'u'), None, None, None, None, ('cd5', 'd')], ('VC', 'u', 0)), 0),
         (pmos(2, 2, [('X', 'u'), ('HP', 'd'), ('X', 'u'), ('HP', 'd'), ('X', 'u')], ('VC', 'd', 1)), 0.8),
         (pmos(2, 2, [('pr', 'u'), ('GP', 'd'), ('pr', 'u')], ('VC', 'd', 0)), 0.8)],
        # XCD6-9 to the diode's drain VC
        [(pmos(0.5, 10, [('cd5', 'u'), None, None, None, ('VC', 'd')], ('VC', 'd', 3)), 0)],
    ]
    M = [
        # XMRS (A: z-mrsm, B: mrsm-VSS, two each) abutting XMRC (z-VB), then XCG, XNRC, XHSC
        [(nmos(1, 8, [('z', 'd'), ('mrsm', 'u'), ('VSS', 'u'), ('mrsm', 'u'), ('z', 'd')], ('z', 'd', 0)), 0),
         (nmos(1, 4, [('z', 'd'), ('VB', 'u')], ('VB', 'u', 0)), 'share'),
         (nmos(4, 2, [('PDR', 'd'), ('X', 'u'), ('PDR', 'd'), ('X', 'u'), ('PDR', 'd'), ('X', 'u'),
                      ('PDR', 'd')], ('VB', 'u', 0)), 0.8),
         (nmos(3, 2, [('xr', 'd'), ('GP', 'u')], ('VB', 'u', 0)), 0.8),
         (nmos(3, 2, [('hc', 'd'), ('HP', 'u')], ('VB', 'u', 0)), 0.8)],
        # XCNA/XCNB (VC-cna-VSS) and XFNA/XFNB 1, 2 (VSS-fn1-G-fn2-VSS) on one NB strip
        [(nmos(1, 8, [('VC', 'u'), None, ('VSS', 'd'), None, ('G', 'u'), None, ('VSS', 'd')],
               ('NB', 'd', 1)), 0)],
    ]
    def unit(k):
        return ('PDR', 's%d' % k, 's%da' % k)
    R, H = ('xr', 'xs', 'xsa'), ('hc', 'hs', 'hsa')
    # six pairs, the reference and HP units in the middle pairs, a dummy strip at each end; three
    # rings (LU.b)
    U1 = [dummy_row('d')] + sink_pair(unit(1), unit(2)) + sink_pair(unit(3), unit(4))
    U2 = sink_pair(unit(5), R) + sink_pair(H, unit(6))
    U3 = sink_pair(unit(7), unit(8)) + sink_pair(unit(9), unit(10)) + [dummy_row('u')]
    return [('P', 'ntap', 'VDD', P), ('M', 'ptap', 'VSS', M), ('U1', 'ptap', 'VSS', U1),
            ('U2', 'ptap', 'VSS', U2), ('U3', 'ptap', 'VSS', U3)]


# ---- wiring -------------------------------------------------------------------
def pins_of(d, geo):
    """[(net, side, kind, x)] of one placed device; kind 'g' for its gate contact."""
    g = geo[d.var]
    out = []
    for k, p in enumerate(d.diff):
        if p:
            out.append((p[0], p[1], 'd', q(d.x + g['cols'][k])))
    net, side, f = d.gate
    if f is not None:
        out.append((net, side, 'g', q(d.x + g['fingers'][f])))
    return out


def row_extent(devs, geo):
    top = max(geo[d.var]['ptop'] + (0.31 if d.gate[1] == 'u' else 0) for d in devs)
    bot = min(geo[d.var]['pbot'] - (0.31 if d.gate[1] == 'd' else 0) for d in devs)
    return top, bot


def build(out):
    bands = rows()
    devs = [d for _, _, _, rs in bands for r in rs for d, _ in r]
    os.makedirs(WORK, exist_ok=True)
    variants = {d.var: (d.kind, {'w': '%gu' % (d.wf * d.ng), 'l': '%gu' % d.l, 'ng': d.ng})
                for d in devs}
    variants['%s_cmim_w73_l73' % NAME] = ('cmim', {'w': '%gu' % CAP, 'l': '%gu' % CAP})
    cells = pcells(variants, os.path.join(WORK, NAME + '_pcells.gds'))
    geo = {n: geometry(c) for n, c in cells.items() if 'cmim' not in n}

    # x: rows placed from 0; every band as wide as the widest row
    placed = []                        # (band name, tie, ring net, [row devs])
    for name, tie, net, rs in bands:
        placed.append((name, tie, net, [place_row(r, geo) for r in rs]))
    wmax = max(d.x + geo[d.var]['width'] for d in devs)
    X0, X1 = -MARGIN, q(wmax + MARGIN)
    ring_x = (q(X0 - RING / 2), q(X1 + RING / 2))

    # channels: (band index, channel index) -> {net: [(side, x)]}; channel i lies above row i
    chans = {}
    for bi, (_, _, rnet, rs) in enumerate(placed):
        for ri, r in enumerate(rs):
            for d in r:
                for net, side, kind, x in pins_of(d, geo):
                    ci = ri if side == 'u' else ri + 1
                    chans.setdefault((bi, ci), {}).setdefault(net, []).append(('above' if side == 'd' else 'below', x))
        chans.setdefault((bi, len(rs)), {}).setdefault(rnet, [])   # the ring's full track
    # columns: nets on tracks in more than one channel, ports and VB (the MIM's top plate)
    where = {}
    for key, nets in chans.items():
        for n in nets:
            where.setdefault(n, set()).add(key)
    ring_nets = {p[2] for p in placed}
    need = sorted(set(n for n in where if n == 'VB' or (len(where[n]) > 1 and n not in ring_nets)) | set(PORTS))
    slots = [q(X0 + 0.6 + k * SLOT) for k in range(int((X1 - X0 - 1.2) / SLOT) + 1)]
    mx = q((X0 + X1) / 2 - CAP / 2)    # the MIM's lower left corner
    # X (high impedance) and GP (the source units' gate) kept apart: GP's column beyond XNRC and
    # XPRB, X's over XCG, so that they share no neighbouring tracks or columns; their coupling
    # moves GP's twelve units with X (design notes 75 and 91)
    prefer = {'VMID': mx + 1.0, 'VSS': X0 + 1.0, 'VDD': X1 - 1.0, 'GP': 66.0, 'X': 44.0}
    col = {}
    for n in sorted(need, key=lambda n: (n not in prefer, n)):
        xs = sorted(x for key in where.get(n, ()) for _, x in chans[key][n]) or [X0]
        want = prefer.get(n, xs[len(xs) // 2])
        free = [s for s in slots if s not in col.values()]
        col[n] = min(free, key=lambda s: abs(s - want))

    # tracks: per channel, nets of the row above first, then both, then the row below's
    tracks = {}                        # key -> [[(net, lo, hi)]] top to bottom
    for key, nets in chans.items():
        bi, ci = key
        rnet = placed[bi][2]
        last = ci == len(placed[bi][3])
        groups = {'above': [], 'both': [], 'below': []}
        full = None
        for n, ps in nets.items():
            sides = {s for s, _ in ps}
            xs = [x for _, x in ps]
            if n in col and (n != rnet or last):
                xs.append(col[n])
            if n == rnet:
                if last:
                    full = (n, ring_x[0], ring_x[1])
                    continue
                xs.append(ring_x[0] if min(xs) - ring_x[0] < ring_x[1] - max(xs) else ring_x[1])
            g = 'both' if len(sides) > 1 else sides.pop()
            groups[g].append((n, q(min(xs) - 0.145), q(max(xs) + 0.145)))
        tl = [t for g in ('above', 'both', 'below') for t in pack(groups[g], SPAN_GAP)]
        if full:
            tl.append([full])
        tracks[key] = tl
        for a, b in zip(tl, tl[1:]):   # X and GP on neighbouring tracks, side by side
            for n, lo, hi in a:
                for m, lo2, hi2 in b:
                    if {n, m} == {'X', 'GP'} and lo < hi2 and lo2 < hi:
                        raise SystemExit('%s: X and GP side by side in channel %s' % (NAME, key))
    assert abs(col['X'] - col['GP']) > 4 * SLOT, 'X and GP columns side by side'

    # y: bands top down; channel tracks, then the row
    ytop = 0.0
    boxes, track_y = [], {}
    for bi, (name, tie, rnet, rs) in enumerate(placed):
        y = ytop
        for ci in range(len(rs) + 1):
            tl = tracks.get((bi, ci), [])
            y -= EDGE if tl else 0.3
            for k, t in enumerate(tl):
                if k:
                    y -= TRACK
                for net, lo, hi in t:
                    track_y.setdefault((bi, ci, net), q(y))
            y -= EDGE if tl else 0.3
            if ci < len(rs):
                top, bot = row_extent(rs[ci], geo)
                ry = q(y - top)
                for d in rs[ci]:
                    d.y = ry
                y = ry + bot
        boxes.append((X0, q(y), X1, q(ytop)))
        nxt = placed[bi + 1] if bi + 1 < len(placed) else None
        if nxt and nxt[1] == tie:
            ytop = q(y - RING)                 # same tie: the rings share one side
        else:
            ytop = q(y - 2 * RING - GAP_NP)

    lib = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell(NAME)
    shapes = {M1: [], M2: []}          # (net, x0, y0, x1, y1) of the wiring, for the check below

    def wire(layer, net, x0, y0, x1, y1):
        rect(top, layer, x0, y0, x1, y1)
        shapes[layer].append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    for bi, (name, tie, rnet, rs) in enumerate(placed):
        ring(top, boxes[bi], tie)
        if tie == 'ntap':              # one pSD over the band: no pSD notches between devices
            x0, y0, x1, y1 = boxes[bi]
            rect(top, PSD, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
        for ri, r in enumerate(rs):
            for d in r:
                top.add(gdstk.Reference(cells[d.var], (d.x, d.y)))
                g = geo[d.var]
                for k, p in enumerate(d.diff):   # the diffusions' own Metal1, for the check
                    x = d.x + g['cols'][k]
                    if not p and 0.16 * 2 * g['dmid'] < 0.09:
                        # a narrow diffusion with no pin: its Metal1 grown to 0.16 x 0.6 (M1.d)
                        wire(M1, 'n@%.3f,%.3f' % (x, d.y), x - 0.08, d.y + g['dmid'] - 0.3,
                             x + 0.08, d.y + g['dmid'] + 0.3)
                    shapes[M1].append((p[0] if p else 'n@%.3f,%.3f' % (x, d.y), x - 0.08, d.y, x + 0.08,
                                       d.y + 2 * g['dmid']))
            # poly lines: neighbours on one gate net and side share one
            groups = []
            for d in sorted(r, key=lambda d: d.x):
                g = geo[d.var]
                lo, hi = d.x + g['plx'][0], d.x + g['plx'][1]
                if groups and groups[-1][0] == d.gate[:2] and groups[-1][3] == g['ptop']:
                    groups[-1][2] = hi
                else:
                    groups.append([d.gate[:2], lo, hi, g['ptop'], g['pbot'], d.y])
            for (net, side), lo, hi, ptop, pbot, dy in groups:
                if side == 'u':
                    rect(top, GATPOLY, lo, dy + ptop - 0.01, hi, dy + ptop + 0.31)
                else:
                    rect(top, GATPOLY, lo, dy + pbot - 0.31, hi, dy + pbot + 0.01)
            # pins: a stub from the diffusion or the gate contact to the net's track
            done = set()
            for d in r:
                g = geo[d.var]
                for net, side, kind, x in pins_of(d, geo):
                    ci = ri if side == 'u' else ri + 1
                    ty = track_y[(bi, ci, net)]
                    if (x, net) in done:
                        continue       # a shared diffusion: one stub
                    done.add((x, net))
                    if kind == 'g':
                        yc = d.y + (g['ptop'] + 0.15 if side == 'u' else g['pbot'] - 0.15)
                        square(top, CONT, x, yc, 0.16)
                        wire(M1, net, x - 0.13, yc - 0.13, x + 0.13, yc + 0.13)
                        ys = yc
                    else:
                        ys = d.y + g['dmid']
                    wire(M1, net, x - 0.1, ys, x + 0.1, ty)
                    via1(top, x, ty)
                    shapes[M1].append((net, x - 0.145, ty - 0.145, x + 0.145, ty + 0.145))

    # Metal2 tracks, Metal3 columns
    col_ys = {}
    for (bi, ci), tl in tracks.items():
        for t in tl:
            for net, lo, hi in t:
                ty = track_y[(bi, ci, net)]
                if hi - lo < 0.6:      # M2.d: at least 0.144 um2
                    lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
                wire(M2, net, lo, ty - 0.145, hi, ty + 0.145)
                if net == placed[bi][2] and (lo <= ring_x[0] + 0.2 or hi >= ring_x[1] - 0.2):
                    for rx in ring_x:
                        if lo <= rx + 0.2 and hi >= rx - 0.2:
                            via1(top, rx, ty)
                if net in col and lo <= col[net] <= hi:
                    via2(top, col[net], ty)
                    col_ys.setdefault(net, []).append(ty)

    # the MIM over the NMOS array: its plate's bottom on the lowest ring's outer edge
    ybot_ring = boxes[-1][1] - RING
    my = q(ybot_ring + 0.6)
    top.add(gdstk.Reference(cells['%s_cmim_w73_l73' % NAME], (mx, my)))
    # VMID: Via3 and Via4 on one Metal4 pad inside the bottom plate's edge
    vx = col['VMID']
    assert mx - 0.6 + 0.3 < vx < mx + CAP + 0.3, 'VMID column outside the MIM'
    square(top, V4, vx, my - 0.3, 0.19)
    square(top, V3, vx, my + 0.3, 0.19)
    rect(top, M4, vx - 0.145, my - 0.445, vx + 0.145, my + 0.445)
    rect(top, M3, vx - 0.145, my + 0.155, vx + 0.145, my + 0.445)
    col_ys.setdefault('VMID', []).append(my + 0.3)
    # VB: a TopMetal1 tab off the top plate's upper edge, TopVia1 onto a Metal5 island beyond the
    # bottom plate (0.6 clear, Mn.f), Via4 and Via3 on one Metal4 pad, VB's column
    bx = col['VB']
    assert mx + 1.0 < bx < mx + CAP - 1.0, 'VB column outside the MIM'
    yi = my + CAP + 0.6 + 0.6                  # island's lower edge
    rect(top, M5, bx - 0.5, yi, bx + 0.5, yi + 1.2)
    square(top, TOPV1, bx, yi + 0.79, 0.42)
    rect(top, TM1, bx - 1.0, my + CAP - 0.5, bx + 1.0, yi + 0.79 + 0.21 + 0.42)
    square(top, V4, bx, yi + 0.25, 0.19)
    square(top, V3, bx, yi - 0.15, 0.19)
    rect(top, M4, bx - 0.145, yi - 0.295, bx + 0.145, yi + 0.395)
    rect(top, M3, bx - 0.145, yi - 0.295, bx + 0.145, yi - 0.005)
    col_ys.setdefault('VB', []).append(yi - 0.15)

    ybot = q(ybot_ring - 1.0)
    pins = []
    for n, x in sorted(col.items(), key=lambda c: c[1]):
        ys = col_ys.get(n, [])
        assert ys, 'column %s reaches no track' % n
        lo = ybot if n in PORTS else min(ys) - 0.145
        rect(top, M3, x - 0.145, lo, x + 0.145, max(ys) + 0.145)
        if n in PORTS:
            label(top, M3, n, x - 0.145, ybot, x + 0.145, ybot + 0.645)
            pins.append((n, x, q(ybot + 0.3225)))
    assert sorted(p[0] for p in pins) == sorted(PORTS), pins
    check(shapes)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print('%s: %.2f x %.2f um = %.0f um2, %d PCell devices -> %s'
          % (NAME, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), len(devs), out))
    print('bands (inner boxes): ' + ', '.join('%s %.1f x %.1f' % (b[0], bx_[2] - bx_[0], bx_[3] - bx_[1])
                                              for b, bx_ in zip(placed, boxes)))
    print('pins, left to right (centre x, y in the cell): ' +
          ', '.join('%s (%.3f, %.3f)' % p for p in pins))
    print('Metal4: VMID pad (%.3f, %.3f)-(%.3f, %.3f), VB pad (%.3f, %.3f)-(%.3f, %.3f)'
          % (vx - 0.145, my - 0.445, vx + 0.145, my + 0.445, bx - 0.145, yi - 0.295, bx + 0.145, yi + 0.395))


def check(shapes):
    """Two wiring shapes of different nets on one metal closer than its space: a drawing error."""
    space = {M1: 0.18, M2: 0.21}
    for layer, sh in shapes.items():
        sh = sorted(sh, key=lambda s: s[1])
        for i, a in enumerate(sh):
            for b in sh[i + 1:]:
                if b[1] > a[3] + space[layer]:
                    break
                if a[0] == b[0]:
                    continue
                dx = max(b[1] - a[3], a[1] - b[3], 0)
                dy = max(b[2] - a[4], a[2] - b[4], 0)
                if (dx * dx + dy * dy) ** 0.5 < space[layer] - 1e-6:
                    raise SystemExit('%s: %s at (%.3f, %.3f) and %s at (%.3f, %.3f) too close on %s'
                                     % (NAME, a[0], a[1], a[2], b[0], b[1], b[2], layer))


if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds', NAME + '.gds'))
