#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad_dac.py  layout of the DAC: hyad_dac (nu = 1) and hyad_dac2 (nu = 2)
# ------------------------------------------------------------------------------
# Draws cells/hyad_dac.spice twice: cell hyad_dac (nu = 1, gmF) into build/gds/hyad_dac.gds and
# cell hyad_dac2 (nu = 2, gmS; cells/hyad_dac2.spice) into build/gds/hyad_dac2.gds.
# `hyad_dac.py [1|2] [out.gds]` draws one of them. Hyad architecture, sections 2 and 7.5.
#
# Five bands, each in its own tie ring, in stacks side by side (the macro puts every block in one
# row about 120 um tall, so that each DAC stays at most 121 um tall; see stacks_of):
#   PA  PMOS unit array (ring VDD): PL's eleven units, the code units and the VKC replica, two
#       strips a row, sources at the row's ends (straight onto the ring), outputs in the middle;
#       in hyad_dac2 folded into two halves PAL and PAR side by side
#   NS  NMOS switches (ring VSS): the code switches in pairs on one TN diffusion, the ratio switches
#   PS  PMOS odds (ring VDD): the lowering legs' switches, TP's stack, the CN and CP feeds
#   NA  NMOS unit array (ring VSS): the master's four units and every ratio unit and XKS
#   NO  NMOS odds (ring VSS): the R filter, the kick, TN's stacks, TP's pair replica, CN/CP stacks
#   hyad_dac:  PA over NS | NA over NO over PS, the MIMs over NA and NO
#   hyad_dac2: PAL over PS | PAR over NS | NA over NO, the MIMs over NA and NO
# A unit is one strip: its 16 um copy (B at the rail, A) and its 1 um cascode C on one diffusion,
# all w = 1 um. Matching:
#   NA  the master's four units take the middle two rows; the ratio units and XKS stand in mirror
#       pairs about the array's centre (common centroid with the master), interleaved outward;
#       a dummy row (every terminal on VSS) at each end of the array.
#   PA  units go in mirror pairs about the array's centre, each weight's pairs spread through the
#       array (F3's eight, F2's four, F1's two each centred; PL's eleven, K's three, F0 and the
#       replica pair off as well as they can); a dummy row at each end. In hyad_dac2 a code unit's
#       two copies fill one row and their midpoints and outputs are joined (m = 2 of the schematic).
#       hyad_dac2's 24 rows are folded into two halves of 12 side by side: a row's mirror partner
#       stands in the other half at the mirror place (PAL row r with PAR row 11 - r), a point
#       reflection about the centre of the two halves, so each weight's centroid is the array's
#       centre in x and in y; the pairs nearest the centre of the first cut take the middle rows.
#       Each half has its own dummy row at both ends, and both halves the same channel heights.
#   In both arrays the channels are paired about the centre (same height), so the rows stand
#   symmetric in place as well as in order.
# Pins go up or down into the channel beside their row onto Metal2 tracks (packed: nets that do
# not overlap share a track); a net on more than one channel of a stack, or a port, gets one Metal3
# column in that stack, over its switch where it has one (so that the switch band's channels stay
# short). A net in more than one stack has a column in each, joined by one Metal2 track in the
# channel under the stacks; a port runs down to its pin at the bottom edge from one of its columns.
# The two MIMs (XFC 2 pF over the top, XFKC 1 pF under it) lie over the NMOS array's stack; their
# plates reach Metal3 through via stacks inside their own outlines.
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyadlay import (CONT, GATPOLY, M1, M2, M3, M4, M5, NW_OVER, PSD, RING, TM1,  # noqa: E402
                     TOPV1, ROOT, WORK, label, pack, pcells, q, rect, ring, square, via1, via2, via3,
                     via4)

TRACK = 0.6      # Metal2 track pitch: 0.29 via pads, 0.21 space
EDGE = 0.45      # row extent to the first track, and last track to the next row
SLOT = 0.8       # Metal3 column pitch (also the port pins' pitch)
MARGIN = 0.6     # content to ring, left and right
GAP = 2.4        # ring to ring: wells on different sides need 1.8 (NW.b1)
GAPX = 0.6       # strip to strip in a row
PORTS = ['VDD', 'VSS', 'IREF', 'F3', 'F2', 'F1', 'F0', 'QT1', 'QT0', 'QDIR', 'VMID', 'TN', 'TP',
         'CN', 'CP', 'NB']


# ---- strips: devices in series on one diffusion ------------------------------------
class Strip:
    """Devices of one kind and width in series, neighbours sharing a contacted diffusion.
    ls: channel lengths; gates: (net, side) per device; cons: (net, side) or None per contact
    (len(ls) + 1). side 'u' or 'd' (channel above or below), 'r' (Metal1 straight to the ring)."""

    def __init__(self, kind, w, ls, gates, cons):
        assert len(gates) == len(ls) and len(cons) == len(ls) + 1
        self.kind, self.w, self.ls, self.gates, self.cons = kind, w, ls, gates, cons
        self.narrow = w < 0.3                 # the kit draws a dog-bone: 0.3 um contact ends
        self.h = max(w, 0.3)
        self.g0 = 0.37 if self.narrow else 0.34
        self.widths = [l + 2 * self.g0 for l in ls]
        self.width = sum(self.widths) - 0.3 * (len(ls) - 1)
        self.x = self.y = 0.0

    def offs(self):
        o, out = 0.0, []
        for wd in self.widths:
            out.append(o)
            o += wd - 0.3
        return out

    def gate_x(self, i):
        return q(self.x + self.offs()[i] + self.g0 + self.ls[i] / 2)

    def con_x(self, i):
        o = self.offs()
        return q(self.x + (o[i] + 0.15 if i < len(self.ls) else self.width - 0.15))

    def mirrored(self):
        return Strip(self.kind, self.w, self.ls[::-1], self.gates[::-1], self.cons[::-1])

    def head(self):
        # the gate's poly head past the Activ: a neck first where l < 0.3 (a 0.3 um head would
        # widen the gate next to the Activ)
        return 0.18 if min(self.ls) < 0.3 else 0.0


def unit(kind, rail, gate, cgate, out, mid=None, src=None):
    """A unit: B (l 8, at the rail), A (l 8), C (l 1, cascode); mid/src pin the B-A and A-C
    diffusions (None: no pin)."""
    return Strip(kind, 1.0, [8, 8, 1], [(gate, 'u'), (gate, 'u'), (cgate, 'u')],
                 [(rail, 'r'), mid, src, (out, 'd')])


def dummy_unit(kind, rail, side):
    return Strip(kind, 1.0, [8, 8, 1], [(rail, side)] * 3, [(rail, 'r'), (rail, side), (rail, side),
                                                          (rail, side)])


def pair_row(left, right, width):
    """Two strips in a row: left as given (rail at the left end), right mirrored at the right end."""
    r = right.mirrored()
    left.x = 0.0
    r.x = q(width - r.width)
    return [left, r]


def line(strips, x=0.0):
    for s in strips:
        s.x = q(x)
        x += s.width + GAPX
    return strips


def variant(block, kind, w, l):
    f = lambda v: ('%g' % v).replace('.', 'p')
    return '%s_%s_w%s_l%s' % (block, kind, f(w), f(l))


# ---- the DAC's bands ----------------------------------------------------------------
ROW = 2 * 18.44 + 1.0        # two unit strips and 1 um between their outputs


def mirror_pairs(nslots, groups):
    """Slots 0..nslots-1 in mirror pairs (k, nslots-1-k), the pairs from the centre outward; each
    group's pairs spread evenly through that order; groups with an odd count pair off their last
    members with each other, next to the centre. groups: [(name, count)]. Returns the name in each
    slot."""
    items, singles = [], []
    for name, n in groups:
        for k in range(n // 2):
            items.append(((k + 0.5) / (n // 2), name, name))
        if n % 2:
            singles.append(name)
    for k in range(0, len(singles), 2):     # the odd ones pair off next to the centre
        items.append((-1.0 + 0.01 * k, singles[k], singles[k + 1]))
    items.sort(key=lambda t: t[0])
    assert 2 * len(items) == nslots, (len(items), nslots)
    order = sorted(range(nslots // 2), key=lambda k: -k)      # pair k: slots k and nslots-1-k
    out = [None] * nslots
    for (_, a, b), k in zip(items, order):
        out[k], out[nslots - 1 - k] = a, b
    return out


def pa_band(nu):
    """PMOS unit array. Each code unit: rail VDD, gates PL, cascode VKC, output its own net."""
    code = [('K', 3, 'k'), ('F0', 1, 'c0'), ('F1', 2, 'c1'), ('F2', 4, 'c2'), ('F3', 8, 'c3')]
    names = []                                   # code units: (group, net stem)
    for g, n, stem in code:
        for k in range(n):
            names.append((g, '%s%d' % (stem, k)))

    def code_strip(stem, joined):
        mid = (stem + 'm', 'u') if joined else None
        src = (stem, 'u') if joined else None
        return unit('pmos', 'VDD', 'PL', 'VKC', stem + 'c', mid, src)

    def pl_strip():
        return Strip('pmos', 1.0, [8, 8], [('PL', 'u'), ('PL', 'u')], [('VDD', 'r'), None, ('PL', 'd')])

    def kr_strip():
        return Strip('pmos', 1.0, [8, 8, 1], [('KR', 'u'), ('KR', 'u'), ('VKC', 'u')],
                     [('VDD', 'r'), None, ('KR', 'u'), ('VKC', 'd')])

    rows = []
    if nu == 1:
        singles = [('PL', 11), ('K', 3), ('F0', 1), ('KR', 1), ('F1', 2), ('F2', 4), ('F3', 8)]
        slots = mirror_pairs(30, singles)
        pools = {}
        for g, stem in names:
            pools.setdefault(g, []).append(stem)
        strips = []
        for g in slots:
            if g == 'PL':
                strips.append(pl_strip())
            elif g == 'KR':
                strips.append(kr_strip())
            else:
                strips.append(code_strip(pools[g].pop(0), False))
        # slot 2r is row r's left strip, 2r+1 its right: mirror slot of 2r is 29-2r (right)
        for r in range(15):
            rows.append((1.0, pair_row(strips[2 * r], strips[2 * r + 1], ROW)))
    else:
        # a code unit's two copies in one row (joined); PL's and the replica's strips pair up
        rowg = mirror_pairs(24, [('PLKR', 6), ('K', 3), ('F0', 1), ('F1', 2), ('F2', 4), ('F3', 8)])
        pools = {}
        for g, stem in names:
            pools.setdefault(g, []).append(stem)
        # the replica's strip shares the PL row nearest the centre
        plr = sorted((r for r, g in enumerate(rowg) if g == 'PLKR'), key=lambda r: abs(r - 11.5))
        plk = {r: [pl_strip(), pl_strip()] for r in plr}
        plk[plr[0]][1] = kr_strip()
        # the two odd units (K's third, F0) share the central pair of rows 11 and 12, one copy
        # of each in each row, crosswise: once the rows are folded into two halves (below), each
        # of the two units has its copies at mirror places about the array's centre (a whole
        # row each would put its centroid half the array's width off)
        assert (rowg[11], rowg[12]) == ('K', 'F0'), rowg
        odd = {11: [pools['K'][-1], pools['F0'][0]], 12: [pools['F0'][0], pools['K'][-1]]}
        pools['K'].pop()
        pools['F0'].pop()
        for r, g in enumerate(rowg):
            if g == 'PLKR':
                rows.append((1.0, pair_row(plk[r][0], plk[r][1], ROW)))
            elif r in odd:
                a, b = odd[r]
                rows.append((1.0, pair_row(code_strip(a, True), code_strip(b, True), ROW)))
            else:
                stem = pools[g].pop(0)
                rows.append((1.0, pair_row(code_strip(stem, True), code_strip(stem, True), ROW)))

    def dummies():
        return ((1.0, pair_row(dummy_unit('pmos', 'VDD', 'u'), dummy_unit('pmos', 'VDD', 'u'), ROW)),
                (1.0, pair_row(dummy_unit('pmos', 'VDD', 'd'), dummy_unit('pmos', 'VDD', 'd'), ROW)))
    if nu == 1:
        top, bot = dummies()
        return [('PA', 'ntap', 'VDD', [top] + rows + [bot])]
    # hyad_dac2: the 24 rows folded into two halves of 12 side by side (PAL, PAR), so that the
    # cell stays within the macro's row height. Row g's mirror partner 23 - g goes into the other
    # half at the mirror place: PAL row r pairs with PAR row 11 - r (a point reflection about the
    # centre of the two halves, so each weight's centroid is the array's centre in x and in y).
    # The pairs from the centre outward (g = 11 - d and 12 + d) take PAL's rows from its middle
    # outward, so that the central pairs stay central.
    rank = sorted(range(12), key=lambda r: (abs(r - 5.5), r))
    left, right = [None] * 12, [None] * 12
    for d in range(12):
        left[rank[d]] = rows[11 - d]
        right[11 - rank[d]] = rows[12 + d]
    lt, lb = dummies()
    rt, rb = dummies()
    return [('PAL', 'ntap', 'VDD', [lt] + left + [lb]), ('PAR', 'ntap', 'VDD', [rt] + right + [rb])]


# code switches: NMOS w 0.5 l 0.13, source on the unit's output, drain TN, gate the code pin
CODE_GATE = {'k': 'VDD', 'c0': 'F0', 'c1': 'F1', 'c2': 'F2', 'c3': 'F3'}


def ns_band(nu):
    stems = ['k0', 'k1', 'k2', 'c00', 'c10', 'c11'] + ['c2%d' % k for k in range(4)] + \
        ['c3%d' % k for k in range(8)]
    sw = []
    for a, b in zip(stems[0::2], stems[1::2]):       # two switches on one TN diffusion
        sw.append(Strip('nmos', 0.5, [0.13, 0.13],
                        [(CODE_GATE[a[:2] if a[0] == 'c' else 'k'], 'd'),
                         (CODE_GATE[b[:2] if b[0] == 'c' else 'k'], 'd')],
                        [(a + 'c', 'u'), ('TN', 'u'), (b + 'c', 'u')]))
    row1 = line(sw)
    # ratio switches: w 0.15 l 1, drains on PL; the raise legs two in series
    rs = []
    for a, b in ((0, 1), (2, 3), (4, 5), (6, 7)):
        rs.append(Strip('nmos', 0.15, [1, 1], [('VDD', 'd'), ('VDD', 'd')],
                        [('u%d' % a, 'u'), ('PL', 'u'), ('u%d' % b, 'u')]))
    rs.append(Strip('nmos', 0.15, [1], [('QDIR', 'd')], [('u8', 'u'), ('PL', 'u')]))
    rs.append(Strip('nmos', 0.15, [1, 1], [('QT0', 'd'), ('QDIR', 'd')],
                    [('ur0', 'u'), ('r0', 'u'), ('PL', 'u')]))
    rs.append(Strip('nmos', 0.15, [1, 1], [('QT1', 'd'), ('QDIR', 'd')],
                    [('ur1', 'u'), ('r1', 'u'), ('PL', 'u')]))
    rs.append(Strip('nmos', 0.15, [1], [('QT1', 'd')], [('ur2', 'u'), ('r1', 'u')]))
    row2 = line(rs)
    return ('NS', 'ptap', 'VSS', [(0.5, row1), (0.3, row2)])


def ps_band(nu):
    sl = [Strip('pmos', 0.3, [1, 1], [('QT0', 'u'), ('QDIR', 'u')], [('ul0', 'd'), ('l0', 'd'), ('PL', 'd')]),
          Strip('pmos', 0.3, [1, 1], [('QT1', 'u'), ('QDIR', 'u')], [('ul1', 'd'), ('l1', 'd'), ('PL', 'd')]),
          Strip('pmos', 0.3, [1], [('QT1', 'u')], [('ul2', 'd'), ('l1', 'd')])]
    j = nu == 2                                # m = 2 stacks: midpoints joined

    def tp():
        return Strip('pmos', 1.2, [8, 8], [('TP', 'u'), ('TP', 'u')],
                     [('VDD', 'r'), ('tpa', 'd') if j else None, ('TP', 'd')])

    def bcn1():
        return Strip('pmos', 0.3, [8, 8], [('TP', 'u'), ('TP', 'u')],
                     [('VDD', 'r'), ('cn1', 'd') if j else None, ('CN', 'd')])

    def bcp2():
        return Strip('pmos', 0.15, [8, 8], [('CP', 'u'), ('CP', 'u')],
                     [('VDD', 'r'), ('bcp2m', 'd') if j else None, ('CP', 'd')])
    rows = [(1.2, pair_row(tp(), bcn1() if nu == 1 else tp(), ROW))]
    if nu == 2:
        rows.append((0.3, pair_row(bcn1(), bcn1(), ROW)))
        rows.append((0.3, pair_row(bcp2(), bcp2(), ROW)))
        rows.append((0.3, line(sl)))
    else:
        b = bcp2()
        r = line(sl)
        b = b.mirrored()
        b.x = q(ROW - b.width)
        rows.append((0.3, r + [b]))
    return ('PS', 'ntap', 'VDD', rows)


def na_band(nu):
    """NMOS unit array: 12 rows of two strips; rows 0 and 11 dummies, the master in rows 5 and 6."""
    def ratio(stem):
        return unit('nmos', 'VSS', 'NB', 'IREF', stem)

    def master(k):
        return Strip('nmos', 1.0, [8, 8, 1], [('NBM', 'u'), ('NBM', 'u'), ('IREF', 'u')],
                     [('VSS', 'r'), None, ('NBM', 'u'), ('IREF', 'd')])

    def ks():
        return Strip('nmos', 1.0, [8, 8], [('NB', 'u'), ('NB', 'u')], [('VSS', 'r'), None, ('VKC', 'd')])
    # mirror pairs from the centre outward: slot (r, c) pairs with (11 - r, 1 - c)
    pairs = [('u0', 'u1'), ('ur1', 'ur2'), ('u2', 'u3'), ('ul1', 'ul2'), ('u4', 'u5'),
             ('ur0', 'ul0'), ('u6', 'u7'), ('u8', 'KS')]
    slots = {}
    order = [(4, 0), (4, 1), (3, 0), (3, 1), (2, 0), (2, 1), (1, 0), (1, 1)]
    for (a, b), (r, c) in zip(pairs, order):
        slots[(r, c)] = a
        slots[(11 - r, 1 - c)] = b

    def make(name):
        return ks() if name == 'KS' else ratio(name)
    rows = [(1.0, pair_row(dummy_unit('nmos', 'VSS', 'u'), dummy_unit('nmos', 'VSS', 'u'), ROW))]
    for r in range(1, 11):
        if r in (5, 6):
            rows.append((1.0, pair_row(master(0), master(1), ROW)))
        else:
            rows.append((1.0, pair_row(make(slots[(r, 0)]), make(slots[(r, 1)]), ROW)))
    rows.append((1.0, pair_row(dummy_unit('nmos', 'VSS', 'd'), dummy_unit('nmos', 'VSS', 'd'), ROW)))
    return ('NA', 'ptap', 'VSS', rows)


def no_band(nu):
    j = nu == 2
    fr = Strip('nmos', 1.0, [1] * 5, [('IREF', 'd')] * 5, [('NBM', 'u'), None, None, None, None, ('NB', 'u')])
    fk = Strip('nmos', 0.3, [0.5], [('K', 'd')], [('NB', 'u'), ('NBM', 'u')])
    rp = Strip('nmos', 8.0, [2] * (2 * nu), [('VMID', 'u')] * (2 * nu),
               [('TPX', 'd'), ('TP', 'd')] * nu + [('TPX', 'd')])
    bcn2 = [Strip('nmos', 0.25, [1], [('CN', 'u')], [('CN', 'u'), ('CNA', 'u')]) for _ in range(nu)]
    row1 = line([rp, fr, fk] + bcn2)

    def tails():
        # TN | A | tnm | B | VSS | B | tnpm | A | TPX: TN's diode and its copy share VSS
        return Strip('nmos', 1.2, [8] * 4, [('TN', 'u')] * 4,
                     [('TN', 'd'), ('tnm', 'd') if j else None, ('VSS', 'd'), ('tnpm', 'd') if j else None,
                      ('TPX', 'd')])
    rows = [(8.0, row1), (1.2, line([tails()]))]
    if j:
        rows.append((1.2, line([tails()])))

    def bcn3():
        return Strip('nmos', 1.8, [8, 8], [('CNA', 'u'), ('CNA', 'u')],
                     [('CNA', 'u'), ('bcn3m', 'u') if j else None, ('VSS', 'r')])
    fkn = Strip('nmos', 1.0, [8, 8], [('NBM', 'u'), ('NBM', 'u')], [('K', 'u'), None, ('VSS', 'r')])

    def bcp1():
        return Strip('nmos', 0.3, [8, 8], [('TN', 'd'), ('TN', 'd')],
                     [('CP', 'd'), ('cp1', 'd') if j else None, ('VSS', 'r')])
    if nu == 1:
        rows.append((1.8, pair_row(bcn3().mirrored(), fkn.mirrored(), ROW)))
        rows.append((0.3, [bcp1().mirrored()]))
        rows[-1][1][0].x = 0.0
    else:
        rows.append((1.8, pair_row(bcn3().mirrored(), bcn3().mirrored(), ROW)))
        rows.append((1.0, [fkn.mirrored()]))
        rows.append((0.3, pair_row(bcp1().mirrored(), bcp1().mirrored(), ROW)))
    return ('NO', 'ptap', 'VSS', rows)


# ---- placing: channels, columns, tracks ---------------------------------------------
def row_extent(strips):
    """(above, below): how far the row's drawing reaches past its bottom line, up and down."""
    up = dn = 0.0
    for s in strips:
        gu = any(g and g[1] == 'u' for g in s.gates)
        gd = any(g and g[1] == 'd' for g in s.gates)
        up = max(up, s.h + (s.head() + 0.38 if gu else 0.18))
        dn = max(dn, s.head() + 0.38 if gd else 0.18)
    return up, dn


def band_pins(rows):
    """Per channel (0: above row 0, ..., len(rows): below the last row): {net: {'x': [...], 'a': bool,
    'b': bool}}, 'a': pins from the row above (going down), 'b': from the row below (going up)."""
    chans = [dict() for _ in range(len(rows) + 1)]
    for i, (_, strips) in enumerate(rows):
        for s in strips:
            pins = [(g, s.gate_x(k)) for k, g in enumerate(s.gates)] + \
                   [(c, s.con_x(k)) for k, c in enumerate(s.cons)]
            for p, x in pins:
                if not p or p[1] == 'r':
                    continue
                net, side = p
                ch = chans[i] if side == 'u' else chans[i + 1]
                e = ch.setdefault(net, {'x': [], 'a': False, 'b': False})
                e['x'].append(x)
                e['b' if side == 'u' else 'a'] = True
    return chans


def stacks_of(nu):
    """The bands in stacks side by side (left to right), each stack from the top down. The macro
    puts every block in one row about 120 um tall, so the bands no longer stand in one column:
    hyad_dac: PA with its code switches (NS) | NA, NO and PS, the MIMs over NA and NO;
    hyad_dac2: the PMOS array's two halves, each with a switch band under it | NA and NO under
    the MIMs. The stacks' heights are near each other, so little is left empty."""
    pa = pa_band(nu)
    ns, ps, na, no = ns_band(nu), ps_band(nu), na_band(nu), no_band(nu)
    if nu == 1:
        return [[pa[0], ns], [na, no, ps]]
    return [[pa[0], ps], [pa[1], ns], [na, no]]


def layout(nu):
    stacks = stacks_of(nu)
    # the tie ring puts a contact every 0.5 um or a little more along each side: sides of a whole
    # number of 0.5 um keep every contact on the 5 nm grid (else some come out 0.165 um, CntB.a1)
    W = q(math.ceil((ROW + 2 * MARGIN + RING) / 0.5 - 1e-6) * 0.5 - RING)
    SX = q(W + 2 * RING + GAP)          # stack pitch: ring to ring GAP
    bands, bstack = [], []
    for si, st in enumerate(stacks):
        for band in st:
            bands.append(band)
            bstack.append(si)
    for b, (_, _, _, rows) in enumerate(bands):
        sx = bstack[b] * SX
        for _, strips in rows:
            for s in strips:
                s.x = q(s.x + sx + MARGIN)
                assert s.x >= sx + MARGIN - 1e-6 and s.x + s.width <= sx + W - MARGIN + 1e-6, 'row too wide'
    ring_x = [(q(si * SX - RING / 2), q(si * SX + W + RING / 2)) for si in range(len(stacks))]
    # channels of every band, numbered top to bottom, stack after stack
    chans = []                  # (band index, channel index, pins)
    for b, (_, tie, rnet, rows) in enumerate(bands):
        cp = band_pins(rows)
        if not any(rnet in c for c in cp):
            cp[-1][rnet] = {'x': [], 'a': True, 'b': False}
        for c in cp:
            if rnet in c:
                c[rnet]['ring'] = True
        for i, c in enumerate(cp):
            chans.append((b, i, c))
    span = {}                   # (stack, net) -> first and last channel
    for gi, (b, _, c) in enumerate(chans):
        for net in c:
            key = (bstack[b], net)
            lo, hi = span.get(key, (gi, gi))
            span[key] = (min(lo, gi), max(hi, gi))
    instacks = {}
    for si, net in span:
        instacks.setdefault(net, set()).add(si)
    BIG = len(chans) + 1
    # the MIMs lie over the NMOS array's stack: their nets' columns at fixed places under them
    mst = [si for si, st in enumerate(stacks) if any(b[0] == 'NA' for b in st)][0]
    MIMNETS = {'K': 2.1, 'VDD': 6.1, 'VSS': 20.1, 'NB': 33.3}
    slots = {si: [q(si * SX + 0.5 + k * SLOT) for k in range(int((W - 1.0) / SLOT) + 1)]
             for si in range(len(stacks))}
    taken = {(si, k): [] for si in slots for k in range(len(slots[si]))}
    col = {}                    # (stack, net) -> x of its Metal3 column

    def down(si, net):
        # the column runs down to the channel under the stacks: a port, or a net of more stacks
        return net in PORTS or len(instacks.get(net, ())) > 1 or (si == mst and net in MIMNETS)

    for net, x in MIMNETS.items():
        k = min(range(len(slots[mst])), key=lambda k: abs(slots[mst][k] - mst * SX - x))
        col[(mst, net)] = slots[mst][k]
        taken[(mst, k)].append((-1, BIG))
        instacks.setdefault(net, set()).add(mst)

    def need(key):
        lo, hi = span[key]
        return down(*key) or hi > lo
    keys = sorted((key for key in span if need(key) and key not in col),
                  key=lambda key: (not down(*key), -(span[key][1] - span[key][0]), key))
    for si, net in keys:
        lo, hi = span[(si, net)]
        if down(si, net):
            hi = BIG
        # over a pin in the switch band where the net has one (its switches are spread along the
        # band, the arrays' outputs sit in the middle), else over the median pin
        mine = [(b, c) for b, _, c in chans if net in c and bstack[b] == si]
        xs = sorted(x for b, c in mine if bands[b][0] == 'NS' for x in c[net]['x']) or \
            sorted(x for _, c in mine for x in c[net]['x'])
        want = xs[len(xs) // 2] if xs else si * SX + W / 2
        free = [k for k in range(len(slots[si])) if all(hi < a or lo > b for a, b in taken[(si, k)])]
        assert free, 'no column for %s' % net
        k = min(free, key=lambda k: abs(slots[si][k] - want))
        taken[(si, k)].append((lo, hi))
        col[(si, net)] = slots[si][k]
    # tracks: each channel's nets, those from the row above first, then both, then the row below's
    chan_tracks = []
    for gi, (b, _, c) in enumerate(chans):
        si = bstack[b]
        groups = {'a': [], 'ab': [], 'b': []}
        for net, e in c.items():
            xs = list(e['x']) + ([col[(si, net)]] if (si, net) in col else []) + \
                (list(ring_x[si]) if e.get('ring') else [])
            lo, hi = min(xs) - 0.145, max(xs) + 0.145
            if hi - lo < 0.6:
                lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
            g = 'ab' if e['a'] and e['b'] else ('a' if e['a'] else 'b')
            groups[g].append((net, lo, hi))
        chan_tracks.append([t for g in ('a', 'ab', 'b') for t in pack(groups[g], 0.25)])
    # in the unit arrays, channel i and channel n - i take the same height (the larger of the
    # two), so that the rows stand symmetric about the array's centre (common centroid in place,
    # not only in order); hyad_dac2's two PMOS halves take the same heights as each other
    ntracks = [len(t) for t in chan_tracks]
    first, gi = {}, 0
    for b, (name, _, _, rows) in enumerate(bands):
        first[name] = gi
        n = len(rows)
        if len(rows) > 8:
            for i in range(n + 1):
                ntracks[gi + i] = max(ntracks[gi + i], ntracks[gi + n - i])
        gi += n + 1
    if 'PAL' in first:
        a, b = first['PAL'], first['PAR']
        for i in range(len(bands[0][3]) + 1):
            ntracks[a + i] = ntracks[b + i] = max(ntracks[a + i], ntracks[b + i])
    # rows and channels placed from the top down, each stack from y = 0
    boxes = []
    track_y = {}                # (gi, net) -> y
    gi = 0
    ytops = {}
    for b, (_, tie, rnet, rows) in enumerate(bands):
        si = bstack[b]
        ytop = ytops.get(si, 0.0)
        y = ytop
        for i in range(len(rows) + 1):
            tr = chan_tracks[gi]
            y0 = y
            y -= EDGE if tr else 0.3
            for k, t in enumerate(tr):
                if k:
                    y -= TRACK
                for net, _, _ in t:
                    track_y[(gi, net)] = q(y)
            y -= EDGE if tr else 0.3
            if ntracks[gi]:                 # the height of the channel it is paired with
                y = min(y, y0 - 2 * EDGE - (ntracks[gi] - 1) * TRACK)
            gi += 1
            if i < len(rows):
                up, dn = row_extent(rows[i][1])
                y = q(y - up)
                for s in rows[i][1]:
                    s.y = y
                y -= dn
        y = q(ytop - (math.ceil((ytop - y + RING) / 0.5 - 1e-6) * 0.5 - RING))
        boxes.append((si * SX, y, si * SX + W, q(ytop)))
        ytops[si] = q(y - 2 * RING - GAP)
    # the channel under the stacks: one Metal2 track a net of more than one stack joins its columns
    entries = []
    for net in sorted(instacks):
        xs = [col[(si, net)] for si in sorted(instacks[net]) if (si, net) in col]
        if len(xs) > 1:
            entries.append((net, min(xs) - 0.145, max(xs) + 0.145))
    low = min(bx[1] for bx in boxes) - RING - NW_OVER
    bottom = {}
    y = low - 0.5
    for k, t in enumerate(pack(entries, 0.25)):
        for net, _, _ in t:
            bottom[net] = q(y)
        y -= TRACK
    ybot = q(y + TRACK - 0.145 - 0.5 if bottom else low - 0.6)
    # a port's pin under one of its columns: the one in the stack where its pins are most
    pinof = {}
    for net in PORTS:
        cand = [si for si in range(len(stacks)) if (si, net) in col]
        assert cand, 'port %s has no column' % net
        pinof[net] = max(cand, key=lambda si: (sum(1 for b, _, c in chans if bstack[b] == si and net in c), -si))
    return dict(bands=bands, bstack=bstack, W=W, SX=SX, chans=chans, chan_tracks=chan_tracks,
                track_y=track_y, col=col, boxes=boxes, ring_x=ring_x, bottom=bottom, ybot=ybot,
                pinof=pinof, mst=mst, nstacks=len(stacks))


# ---- drawing --------------------------------------------------------------------------
class Metal1:
    """The Metal1 that this script adds, by net, for a spacing check before writing (0.18 um)."""

    def __init__(self, cell):
        self.cell, self.shapes = cell, []

    def add(self, net, x0, y0, x1, y1):
        rect(self.cell, M1, x0, y0, x1, y1)
        self.shapes.append((net, q(min(x0, x1)), q(min(y0, y1)), q(max(x0, x1)), q(max(y0, y1))))

    def check(self):
        bad = []
        sh = sorted(self.shapes, key=lambda s: s[1])
        for i, a in enumerate(sh):
            for b in sh[i + 1:]:
                if b[1] - a[3] >= 0.18:
                    if b[1] > a[3] + 50:
                        break
                    continue
                if a[0] == b[0]:
                    continue
                dx = max(b[1] - a[3], a[1] - b[3], 0)
                dy = max(b[2] - a[4], a[2] - b[4], 0)
                if dx < 0.18 - 1e-6 and dy < 0.18 - 1e-6:
                    bad.append((a, b))
        return bad


def draw(nu, out):
    block = 'hyad_dac' if nu == 1 else 'hyad_dac2'
    L = layout(nu)
    bands, bstack, W, SX, chans = L['bands'], L['bstack'], L['W'], L['SX'], L['chans']
    chan_tracks, track_y, col, boxes = L['chan_tracks'], L['track_y'], L['col'], L['boxes']
    bottom, ybot, pinof, mst = L['bottom'], L['ybot'], L['pinof'], L['mst']
    variants = {}
    for _, _, _, rows in bands:
        for _, strips in rows:
            for s in strips:
                for l in s.ls:
                    variants[variant(block, s.kind, s.w, l)] = (
                        s.kind, {'w': '%gu' % s.w, 'l': '%gu' % l, 'ng': 1})
    os.makedirs(WORK, exist_ok=True)
    cells = pcells(variants, os.path.join(WORK, '%s_pcells.gds' % block))
    caps = pcells({block + '_cmim_fc': ('cmim', {'w': '36.5u', 'l': '36.5u'}),
                   block + '_cmim_fkc': ('cmim', {'w': '25.8u', 'l': '25.8u'})},
                  os.path.join(WORK, '%s_caps.gds' % block))
    lib = gdstk.Library(block, unit=1e-6, precision=1e-9)
    for c in list(cells.values()) + list(caps.values()):
        lib.add(c)
    top = lib.new_cell(block)
    m1 = Metal1(top)
    gi0 = 0
    ndev = 0
    for b, (name, tie, rnet, rows) in enumerate(bands):
        box = boxes[b]
        si = bstack[b]
        sx = si * SX
        ring_x = L['ring_x'][si]
        ring(top, box, tie)
        m1.shapes += [(rnet, ring_x[0] - 0.13, box[1] - 0.28, ring_x[0] + 0.13, box[3] + 0.28),
                      (rnet, ring_x[1] - 0.13, box[1] - 0.28, ring_x[1] + 0.13, box[3] + 0.28),
                      (rnet, ring_x[0] - 0.13, box[1] - 0.28, ring_x[1] + 0.13, box[1] - 0.02),
                      (rnet, ring_x[0] - 0.13, box[3] + 0.02, ring_x[1] + 0.13, box[3] + 0.28)]
        if tie == 'ntap':          # one pSD over the band: no pSD notches between devices
            rect(top, PSD, box[0] + 0.2, box[1] + 0.2, box[2] - 0.2, box[3] - 0.2)
        done = set()
        for i, (_, strips) in enumerate(rows):
            for s in strips:
                for k, (l, o) in enumerate(zip(s.ls, s.offs())):
                    top.add(gdstk.Reference(cells[variant(block, s.kind, s.w, l)], (q(s.x + o), s.y)))
                    ndev += 1
                # the contacts' own Metal1 (the PCell's), by net, for the check
                for k, c in enumerate(s.cons):
                    x = s.con_x(k)
                    own = c[0] if c else ('#%d' % id(s), k)
                    m1.shapes.append((own, q(x - 0.08), s.y, q(x + 0.08), q(s.y + s.h)))
                    if not c and s.h < 0.6:     # an inner contact with no pin: M1.d, 0.09 um2
                        yc = s.y + s.h / 2
                        m1.add(own, x - 0.16, yc - 0.16, x + 0.16, yc + 0.16)
                pins = [('G', k, g, s.gate_x(k)) for k, g in enumerate(s.gates)] + \
                       [('C', k, c, s.con_x(k)) for k, c in enumerate(s.cons)]
                for kind, k, p, x in pins:
                    if not p:
                        continue
                    net, side = p
                    if side == 'r':
                        rx = ring_x[0] if x < sx + W / 2 else ring_x[1]
                        y0 = s.y + s.h / 2 - min(s.h, 1.0) / 2
                        m1.add(net, min(rx, x) - 0.13, y0, max(rx, x) + 0.08, y0 + min(s.h, 1.0))
                        continue
                    gi = gi0 + (i if side == 'u' else i + 1)
                    yt = track_y[(gi, net)]
                    sg = 1 if side == 'u' else -1
                    if kind == 'G':
                        yedge = s.y + s.h if side == 'u' else s.y
                        n = s.head()
                        if n:
                            rect(top, GATPOLY, x - s.ls[k] / 2, yedge, x + s.ls[k] / 2,
                                 yedge + sg * (n + 0.05))
                        rect(top, GATPOLY, x - 0.15, yedge + sg * n, x + 0.15, yedge + sg * (n + 0.38))
                        rect(top, CONT, x - 0.08, yedge + sg * (n + 0.15), x + 0.08, yedge + sg * (n + 0.31))
                        m1.add(net, x - 0.13, yedge + sg * (n + 0.10), x + 0.13, yedge + sg * (n + 0.36))
                        ys = yedge + sg * (n + 0.23)
                    else:
                        ys = s.y + s.h / 2
                    if (net, x, yt) in done:
                        continue
                    done.add((net, x, yt))
                    m1.add(net, x - 0.1, ys, x + 0.1, yt)
                    m1.add(net, x - 0.145, yt - 0.145, x + 0.145, yt + 0.145)
                    via1(top, x, yt)
        gi0 += len(rows) + 1
    # Metal2 tracks (with Via1 onto the ring's Metal1 for the ring's net)
    by_net = {}                 # (stack, net) -> track ys
    for gi, tracks in enumerate(chan_tracks):
        b = chans[gi][0]
        rnet = bands[b][2]
        for t in tracks:
            for net, lo, hi in t:
                y = track_y[(gi, net)]
                rect(top, M2, lo, y - 0.145, hi, y + 0.145)
                by_net.setdefault((bstack[b], net), []).append(y)
                if net == rnet:
                    for x in L['ring_x'][bstack[b]]:
                        via1(top, x, y)
    # the channel under the stacks: a Metal2 track joins a net's columns in different stacks
    for net, y in bottom.items():
        xs = [x for (si, n), x in col.items() if n == net]
        rect(top, M2, min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)
        for (si, n) in col:
            if n == net:
                by_net.setdefault((si, n), []).append(y)
    # Metal3 columns, each port down to the bottom edge under one of its columns
    for (si, net), x in col.items():
        ys = by_net.get((si, net), [])
        pin = net in PORTS and pinof[net] == si
        if not ys:
            continue                # a MIM net's column with no track: drawn with its plate below
        lo = ybot if pin else min(ys)
        hi = max(ys)
        rect(top, M3, x - 0.145, lo, x + 0.145, hi + 0.145)
        for y in ys:
            via2(top, x, y)
        if pin:
            label(top, M3, net, x - 0.145, ybot, x + 0.145, ybot + 0.6)
    # ---- the MIMs over the NMOS array's stack: XFC (NB over VSS) at the top, XFKC (K over VDD)
    # under it
    ytop_cell = max(bx[3] for bx in boxes) + RING + 0.24
    fc, fkc = caps[block + '_cmim_fc'], caps[block + '_cmim_fkc']
    cx, cy = q(mst * SX + 0.8), q(ytop_cell - 37.1)
    kx, ky = cx, q(cy - 0.6 - 0.6 - 26.4)
    top.add(gdstk.Reference(fc, (cx, cy)))
    top.add(gdstk.Reference(fkc, (kx, ky)))

    def column_to(net, y):
        x = col[(mst, net)]
        ys = by_net[(mst, net)]
        rect(top, M3, x - 0.145, min(ys + [y]) - 0.145, x + 0.145, max(ys + [y]) + 0.145)
        return x

    def bottom_plate(net, y):
        # Via4 in the plate's Metal5 border (outside the MIM), a Metal4 pad, Via3 onto the column
        x = column_to(net, y)
        square(top, M4, x, y, 0.4)     # M4.d: 0.144 um2
        via3(top, x, y)
        via4(top, x, y)
        return x, y

    def top_plate(net, xplate, ylow):
        # a TopMetal1 tab from the plate down past the plate's Metal5, TopVia1 onto a Metal5
        # island, then Via4, a Metal4 pad and Via3 onto the column
        x = column_to(net, ylow - 1.21)
        assert xplate[0] + 0.82 <= x <= xplate[1] - 0.82, (net, x)
        yv = q(ylow - 1.21)
        rect(top, TM1, x - 0.82, yv - 0.63, x + 0.82, ylow + 1.0)
        square(top, TOPV1, x, yv, 0.42)
        square(top, M5, x, yv, 0.62)
        square(top, M4, x, yv, 0.4)
        via3(top, x, yv)
        via4(top, x, yv)
        return x, yv
    mim = {'XFC VSS (minus)': bottom_plate('VSS', cy - 0.3),
           'XFC NB (plus)': top_plate('NB', (cx, cx + 36.5), cy),
           'XFKC VDD (minus)': bottom_plate('VDD', ky + 25.8 + 0.3),
           'XFKC K (plus)': top_plate('K', (kx, kx + 25.8), ky)}
    bad = m1.check()
    for a, b in bad[:20]:
        print('metal1 clash:', a, b)
    assert not bad, '%d Metal1 clashes' % len(bad)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print('%s: %.2f x %.2f um = %.0f um2, %d devices, origin (%.2f, %.2f) -> %s'
          % (block, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), ndev, x0, y0, out))
    assert abs(y0 - ybot) < 1e-6, 'the pins are not on the bottom edge'
    pins = sorted((x, n) for (si, n), x in col.items() if n in PORTS and pinof[n] == si)
    assert sorted(n for _, n in pins) == sorted(PORTS), 'a port without its one pin'
    assert all(b[0] - a[0] >= SLOT - 1e-6 for a, b in zip(pins, pins[1:])), 'pins closer than 0.8 um'
    print('%s pins (Metal3, centre x, y, in the cell\'s coordinates): %s' % (
        block, ', '.join('%s %.2f %.2f' % (n, x, ybot + 0.3) for x, n in pins)))
    print('%s Metal4 pads (via stacks to the MIM plates): %s' % (
        block, ', '.join('%s at %.2f, %.2f' % (k, v[0], v[1]) for k, v in mim.items())))
    for name, c, (x, y) in (('XFC', fc, (cx, cy)), ('XFKC', fkc, (kx, ky))):
        (a0, b0), (a1, b1) = c.bounding_box()
        print('%s %s box (its Metal5 plate): %.2f, %.2f to %.2f, %.2f' % (block, name, x + a0, y + b0, x + a1, y + b1))


if __name__ == '__main__':
    args = sys.argv[1:]
    which = [1, 2]
    if args and args[0] in ('1', '2'):
        which = [int(args.pop(0))]
    if args and len(which) > 1:
        raise SystemExit('usage: hyad_dac.py [1|2 [out.gds]]: an output path goes with one cell')
    for nu in which:
        name = 'hyad_dac' if nu == 1 else 'hyad_dac2'
        draw(nu, args[0] if args else os.path.join(ROOT, 'build', 'gds', name + '.gds'))
