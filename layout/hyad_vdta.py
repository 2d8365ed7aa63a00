#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad_vdta.py  layout of the VDTA core: gmF over gmS
# ------------------------------------------------------------------------------
# Draws cells/hyad_vdta.spice and writes build/gds/hyad_vdta.gds (or the path given).
# Devices are the kit's PCells (SG13_dev nmos/pmos), made one at a time through KLayout;
# placing and wiring are gdstk. Hyad architecture, section 5.
#
# Each stage is four bands, top to bottom, each inside its own tie ring:
#   V   PMOS mirrors (L = 8 um) over their cascodes, n-well and ring on VDD
#   SP  PMOS pair, ABBA with a dummy at each end, its own n-well and ring on SP
#   T   the two tails side by side: PMOS stack (n-well ring on VDD), NMOS stack (ring on VSS)
#   N   NMOS pair (ABBA, dummies), cascodes over their mirrors, substrate ring on VSS
# A row's pins go up or down into the channel beside it, onto Metal2 tracks (one net a track,
# nets from the row above on top); each net that leaves its channel or is a port gets one
# Metal3 column. gmS is gmF's layout at twice the units: its pair rows run ABBA twice, its
# tail stacks are A B B A on one strip, and its mirror and cascode rows come twice, the second
# pair of rows upside down, so that the two units of a leg share one straight Metal1 line from
# mirror drain to cascode source (one node, as m = 2 has it) and the same drain tracks.
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyadlay import (ACTIV, CONT, GATPOLY, M1, M2, M3, M3PIN, M3TXT, NWELL, PSD, RING,  # noqa: E402
                     ROOT, WORK, pcells, q, rect, ring, via1, via2)

# ---- drawing rules used (kit values, with margin where noted) ------------------
TRACK = 0.6      # Metal2 track pitch: 0.29 via pads, 0.21 space
EDGE = 0.45      # row extent (pad, poly) to the first track, and last track to the ring
SLOT = 0.8       # Metal3 column pitch
MARGIN = 0.6     # content to ring, left and right
GAP = 2.4        # ring to ring: wells (0.24 over each ring) on different nets need 1.8 (NW.b1)


# ---- devices ------------------------------------------------------------------
def variant(kind, w, l):
    return 'hyad_vdta_%s_w%s_l%s' % (kind, ('%g' % w).replace('.', 'p'), ('%g' % l).replace('.', 'p'))


class Dev:
    """One PCell device (ng = 1) at (x, y), lower left of its Activ; flip mirrors it left-right.
    S, G, D are (net, 'u' or 'd'): the side its pin leaves on; net None: no pin."""

    def __init__(self, kind, w, l, x, y, S, G, D, flip=False):
        self.kind, self.w, self.l, self.x, self.y, self.flip = kind, w, l, q(x), q(y), flip
        self.pins = {'S': S, 'G': G, 'D': D}
        self.width = l + 0.68

    def px(self, term):
        local = {'S': 0.15, 'G': 0.34 + self.l / 2, 'D': self.l + 0.53}[term]
        return q(self.x + (self.width - local if self.flip else local))


# ---- one band: rows and channels inside a tie ring ------------------------------
class Band:
    def __init__(self, name, tie, net, rows, x0=0.0):
        # rows: list of (active height, [Dev with x relative to x0]); y set here, top down
        self.name, self.tie, self.net, self.rows, self.x0 = name, tie, net, rows, x0


def channel_nets(above, below):
    # nets of the row above first, those of both rows next, the row below's last: a stub then
    # crosses only tracks of other nets (Metal2), never another stub (Metal1)
    top = [n for n in above if n not in below]
    both = [n for n in above if n in below]
    bot = [n for n in below if n not in above]
    nets = []
    for n in top + both + bot:
        if n not in nets:
            nets.append(n)
    return nets


def pin_nets(devs, side):
    out = []
    for d in devs:
        for t in 'SGD':
            net, s = d.pins[t] if d.pins[t] else (None, None)
            if net and s == side and not net.startswith('X') and net not in out:
                out.append(net)
    return out


def build_band(band, ytop, gnet):
    """Places the band's rows from ytop down; returns its geometry: rows, tracks, ring box."""
    rows = band.rows
    ext_up = [0.38 if any(d.pins['G'] and d.pins['G'][1] == 'u' for d in devs) else 0.18
              for _, devs in rows]
    ext_dn = [0.38 if any(d.pins['G'] and d.pins['G'][1] == 'd' for d in devs) else 0.18
              for _, devs in rows]
    # channel i lies above row i; channel len(rows) lies below the last row
    chans = []
    for i in range(len(rows) + 1):
        above = pin_nets(rows[i - 1][1], 'd') if i > 0 else []
        below = pin_nets(rows[i][1], 'u') if i < len(rows) else []
        chans.append([gnet(n) for n in channel_nets(above, below)])
    ring_net = gnet(band.net)
    if not any(ring_net in c for c in chans):
        chans[-1].append(ring_net)      # the ring reaches its net through a track of its own
    y = ytop                            # ring inner top edge
    tracks = []                         # (net, y)
    for i in range(len(rows) + 1):
        n = len(chans[i])
        y -= EDGE if n else 0.3
        for k, net in enumerate(chans[i]):
            if k:
                y -= TRACK
            tracks.append((net, q(y)))
        y -= EDGE if n else 0.3
        if i < len(rows):
            h, devs = rows[i]
            y -= ext_up[i] + h
            for d in devs:
                d.y = q(y)
                d.x = q(d.x + band.x0)
            y -= ext_dn[i]
    xs = [d.x for _, devs in rows for d in devs] + [d.x + d.width for _, devs in rows for d in devs]
    box = (q(min(xs) - MARGIN), q(y), q(max(xs) + MARGIN), q(ytop))
    return {'band': band, 'tracks': tracks, 'box': box, 'ring_net': ring_net}


# ---- the stages ---------------------------------------------------------------
MIRR = ['O1', 'L1', 'O2', 'OM', 'L2', 'O3']   # diodes L1, L2 among their legs' mirror outputs
PITCH = 8.68 + 0.6                              # an L = 8 um device and its gap
PAIR_PITCH = 2.68 + 0.5                         # a w = 4 um, L = 2 um pair unit and its gap


def mirror_gate(side, name):
    a, b = ('DP1', 'DP2') if side == 'p' else ('DN1', 'DN2')
    return b if name in ('L2', 'OM') else a


def mirror_drain(side, name):
    a, b = ('DP1', 'DP2') if side == 'p' else ('DN1', 'DN2')
    return {'L1': a, 'L2': b}.get(name, name)


def flipped_rows(rows):
    """The same rows mirrored top to bottom: row order and pin sides reversed."""
    out = []
    for h, devs in reversed(rows):
        for d in devs:
            d.pins = {t: (p[0], 'd' if p[1] == 'u' else 'u') if p else None for t, p in d.pins.items()}
        out.append((h, devs))
    return out


def legs(kind, side, rail, casc_gate):
    """A row of L = 8 um mirror devices over the row of their cascodes, each cascode under its
    mirror's drain: the mirror drain to cascode source link (X...) is one straight Metal1 line."""
    wm, wc = (0.3, 2.0) if kind == 'pmos' else (0.3, 1.0)
    mir, cas = [], []
    for k, name in enumerate(MIRR):
        m = Dev(kind, wm, 8, k * PITCH, 0, S=(rail, 'u'), G=(mirror_gate(side, name), 'd'),
                D=('X' + side + name, 'd'))
        c = Dev(kind, wc, 1, m.px('D') - 0.15, 0, S=('X' + side + name, 'u'), G=(casc_gate, 'u'),
                D=(mirror_drain(side, name), 'd'))
        mir.append(m)
        cas.append(c)
    return [(wm, mir), (wc, cas)]


def v_band(nu):
    # nu = 2: the second copy is the first mirrored top to bottom, cascode rows in the middle,
    # so both copies of a leg share one straight mirror-to-cascode line and the drain tracks.
    rows = legs('pmos', 'p', 'VDD', 'CP')
    if nu == 2:
        rows += flipped_rows(legs('pmos', 'p', 'VDD', 'CP'))
    return Band('V', 'ntap', 'VDD', rows)


def pair_row(kind, nu, src, dummy, dn1, dn2, gside, sside):
    units = ['D'] + ['A', 'B', 'B', 'A'] * nu + ['D']
    devs = []
    for k, u in enumerate(units):
        flip = k >= len(units) // 2     # mirror symmetric about the row's centre
        if u == 'D':                    # dummy: every terminal on the rail
            p = (dummy, sside)
            devs.append(Dev(kind, 4, 2, k * PAIR_PITCH, 0, S=p, G=p, D=p, flip=flip))
        else:
            devs.append(Dev(kind, 4, 2, k * PAIR_PITCH, 0, S=(src, sside),
                            G=('INP' if u == 'A' else 'INN', gside),
                            D=(dn1 if u == 'A' else dn2, gside), flip=flip))
    return devs


def sp_band(nu, well):
    return Band('SP', 'ntap', well, [(4.0, pair_row('pmos', nu, 'SP', 'SP', 'DN1', 'DN2', 'u', 'd'))])


def tail_strip(kind, nu, rail, mid, out, gate):
    # series stack of two L = 8 um units on one gate: rail | A | mid | B | out (| B | mid | A | rail)
    step = 8.68 - 0.3               # neighbours share a contacted diffusion
    midp = (mid, 'd') if nu == 2 else None
    devs = [Dev(kind, 1.2, 8, 0, 0, S=(rail, 'd'), G=(gate, 'u'), D=midp),
            Dev(kind, 1.2, 8, step, 0, S=None, G=(gate, 'u'), D=(out, 'u'))]
    if nu == 2:
        devs += [Dev(kind, 1.2, 8, 2 * step, 0, S=midp, G=(gate, 'u'), D=None, flip=True),
                 Dev(kind, 1.2, 8, 3 * step, 0, S=(rail, 'd'), G=(gate, 'u'), D=None, flip=True)]
    return devs


def t_bands(nu):
    p = Band('TP', 'ntap', 'VDD', [(1.2, tail_strip('pmos', nu, 'VDD', 'SPT', 'SP', 'TP'))])
    n = Band('TN', 'ptap', 'VSS', [(1.2, tail_strip('nmos', nu, 'VSS', 'SNT', 'SN', 'TN'))])
    return p, n


def n_band(nu):
    rows = [(4.0, pair_row('nmos', nu, 'SN', 'VSS', 'DP1', 'DP2', 'u', 'd'))]
    for d in rows[0][1]:
        if d.pins['G'][0] == 'VSS':     # the NMOS dummies reach VSS in the channel above
            d.pins = {t: ('VSS', 'u') for t in 'SGD'}
    # cascodes over their mirrors (the P legs upside down); nu = 2: the mirror rows meet in the
    # middle and the second copy is the right way up
    rows += flipped_rows(legs('nmos', 'n', 'VSS', 'CN'))
    if nu == 2:
        rows += legs('nmos', 'n', 'VSS', 'CN')
    return Band('N', 'ptap', 'VSS', rows)


# Stage nets to core nets (cells/hyad_vdta.spice: XF and XS).
STAGES = {
    'F': (1, {'INP': 'A', 'INN': 'VMID', 'OM': 'A', 'O1': 'B', 'O2': 'BP', 'O3': 'HPF',
              'TN': 'TNF', 'TP': 'TPF', 'CN': 'CNF', 'CP': 'CPF'}),
    'S': (2, {'INP': 'B', 'INN': 'VMID', 'OM': 'A', 'O1': 'LP', 'O2': 'HPS', 'O3': 'LPX',
              'TN': 'TNS', 'TP': 'TPS', 'CN': 'CNS', 'CP': 'CPS'}),
}
PORTS = ['VDD', 'VSS', 'A', 'B', 'VMID', 'BP', 'LP', 'LPX', 'HPF', 'HPS',
         'TNF', 'TPF', 'CNF', 'CPF', 'TNS', 'TPS', 'CNS', 'CPS']
SP_WELL = 'SP'   # the PMOS pair's n-well is tied to its sources (no body effect)


def stage_bands(nu):
    v = v_band(nu)
    sp = sp_band(nu, SP_WELL)
    tp, tn = t_bands(nu)
    return [v, sp, (tp, tn), n_band(nu)]


# ---- drawing ------------------------------------------------------------------
def draw_pin(top, d, term, ytrack):
    # a gate gets a poly head 0.38 past the Activ (its contact 0.15 clear, Cnt.e); each pin a
    # Metal1 stub to its track and a Via1 there (no stub for a direct link: ytrack None)
    net, side = d.pins[term]
    x = d.px(term)
    if term == 'G':
        yedge = d.y + d.w if side == 'u' else d.y
        s = 1 if side == 'u' else -1
        rect(top, GATPOLY, x - 0.15, yedge, x + 0.15, yedge + s * 0.38)
        rect(top, CONT, x - 0.08, yedge + s * 0.15, x + 0.08, yedge + s * 0.31)
        rect(top, M1, x - 0.13, yedge + s * 0.10, x + 0.13, yedge + s * 0.36)
        ystart = yedge + s * 0.23
    else:
        ystart = d.y + d.w / 2
    if ytrack is not None:
        rect(top, M1, x - 0.1, ystart, x + 0.1, ytrack)
        via1(top, x, ytrack)
    return x


def build(out):
    geos = []
    ytop = 0.0
    for sname in ('F', 'S'):
        nu, nmap = STAGES[sname]

        def gnet(n, nmap=nmap, sname=sname):
            if n in ('VDD', 'VSS'):
                return n
            return nmap.get(n, sname + '.' + n)
        for b in stage_bands(nu):
            if isinstance(b, tuple):       # the tails, side by side, same height
                tp, tn = b
                gp = build_band(tp, ytop, gnet)
                # the NMOS tail beside the PMOS one, as far right as the stage reaches, so that
                # the VSS column finds room above both stages' NMOS tails
                wn = max(d.x + d.width for _, devs in tn.rows for d in devs)
                tn.x0 = max(gp['box'][2] + RING + GAP + RING + MARGIN,
                            geos[-2][0]['box'][2] - MARGIN - wn)
                gn = build_band(tn, ytop, gnet)
                geos += [(gp, gnet), (gn, gnet)]
                ybot = min(gp['box'][1], gn['box'][1])
            else:
                g = build_band(b, ytop, gnet)
                geos.append((g, gnet))
                ybot = g['box'][1]
            ytop = ybot - 2 * RING - GAP
    variants = set()
    for g, _ in geos:
        for _, devs in g['band'].rows:
            for d in devs:
                variants.add((d.kind, d.w, d.l))
    os.makedirs(WORK, exist_ok=True)
    pcell_gds = os.path.join(WORK, 'hyad_vdta_pcells.gds')
    cells = pcells({variant(k, w, l): (k, {'w': '%gu' % w, 'l': '%gu' % l, 'ng': 1})
                    for k, w, l in variants}, pcell_gds)
    lib = gdstk.Library('hyad_vdta', unit=1e-6, precision=1e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell('hyad_vdta')

    tracks = []          # (net, y, [pin x], ring x pair or None, band box)
    links = {}           # direct links: name -> [(x, y_end)]
    stubs = set()
    for g, gnet in geos:
        band = g['band']
        tr = {(n, y): [] for n, y in g['tracks']}
        ring_x, _ = ring(top, g['box'], band.tie)
        if band.tie == 'ntap':          # one pSD over the band: no pSD notches between devices
            x0, y0, x1, y1 = g['box']
            rect(top, PSD, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
        ys_by_net = {}
        for n, y in g['tracks']:
            ys_by_net.setdefault(n, []).append(y)
        for _, devs in band.rows:
            for d in devs:
                c = cells[variant(d.kind, d.w, d.l)]
                if d.flip:
                    top.add(gdstk.Reference(c, (d.x + d.width, d.y), rotation=3.141592653589793,
                                            x_reflection=True))
                else:
                    top.add(gdstk.Reference(c, (d.x, d.y)))
                for t in 'SGD':
                    if not d.pins[t]:
                        continue
                    net, side = d.pins[t]
                    if net.startswith('X'):
                        x = draw_pin(top, d, t, None)
                        yend = d.y if side == 'd' else d.y + d.w
                        links.setdefault(gnet(net), []).append((x, yend))
                        continue
                    gn = gnet(net)
                    # the nearest track of this net on the pin's side
                    cand = [y for y in ys_by_net[gn] if (y > d.y) == (side == 'u')]
                    y = min(cand) if side == 'u' else max(cand)
                    x = d.px(t)
                    if (gn, y, x, d.y) in stubs:
                        continue       # a shared diffusion: one stub is enough
                    stubs.add((gn, y, x, d.y))
                    draw_pin(top, d, t, y)
                    tr[(gn, y)].append(x)
        for (n, y), xs in tr.items():
            tracks.append((n, y, xs, ring_x if n == g['ring_net'] else None, g['box']))
    for name, ends in links.items():
        assert len(ends) in (2, 4) and all(abs(e[0] - ends[0][0]) < 1e-6 for e in ends), (name, ends)
        x = ends[0][0]
        rect(top, M1, x - 0.1, min(e[1] for e in ends), x + 0.1, max(e[1] for e in ends))

    # ---- Metal3 columns: one per net that leaves its channel or is a port -------
    xmin = min(g['box'][0] for g, _ in geos) - RING
    xmax = max(g['box'][2] for g, _ in geos) + RING
    ybot = min(g['box'][1] for g, _ in geos) - RING - 1.0
    by_net = {}
    for n, y, xs, rx, box in tracks:
        by_net.setdefault(n, []).append((y, xs, box))
    slots = [q(xmin + 0.6 + k * SLOT) for k in range(int((xmax - xmin - 1.2) / SLOT) + 1)]
    used = set()
    col = {}
    order = sorted(by_net, key=lambda n: (n not in PORTS, n))
    for n in order:
        if len(by_net[n]) < 2 and n not in PORTS:
            continue
        xs = sorted(x for _, px, _ in by_net[n] for x in px) or [0.0]
        want = xs[len(xs) // 2]
        # a column stays inside every band that it serves, so no track leaves its band
        lo = max(box[0] for _, _, box in by_net[n]) + 0.3
        hi = min(box[2] for _, _, box in by_net[n]) - 0.3
        free = [k for k in range(len(slots)) if k not in used and lo <= slots[k] <= hi]
        assert free, 'no column slot for %s in %.2f..%.2f' % (n, lo, hi)
        k = min(free, key=lambda k: abs(slots[k] - want))
        used.add(k)
        col[n] = slots[k]
    missing = [p for p in PORTS if p not in col]
    assert not missing, 'ports with no track: %s' % missing
    for n, y, xs, rx, _ in tracks:
        ends = list(xs) + ([col[n]] if n in col else [])
        if rx:
            ends += list(rx)
            for x in rx:
                via1(top, x, y)
        a, b = min(ends) - 0.145, max(ends) + 0.145
        if b - a < 0.6:                 # M2.d: at least 0.144 um2
            a, b = (a + b) / 2 - 0.3, (a + b) / 2 + 0.3
        rect(top, M2, a, y - 0.145, b, y + 0.145)   # as wide as a via pad: no notches
    for n, x in col.items():
        ys = [y for y, _, _ in by_net[n]]
        lo = ybot if n in PORTS else min(ys)
        rect(top, M3, x - 0.145, lo - 0.145, x + 0.145, max(ys) + 0.145)
        for y in ys:
            via2(top, x, y)
        if n in PORTS:
            rect(top, M3PIN, x - 0.145, lo - 0.145, x + 0.145, lo + 0.4)
            top.add(gdstk.Label(n, (x, lo), layer=M3TXT[0], texttype=M3TXT[1]))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print('hyad_vdta: %.1f x %.1f um = %.0f um2, %d devices -> %s'
          % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0),
             sum(len(devs) for g, _ in geos for _, devs in g['band'].rows), out))


if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds', 'hyad_vdta.gds'))
