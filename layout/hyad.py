#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad.py  layout of the Hyad macro: the blocks, the filter capacitors, the nets, the LEF
# ------------------------------------------------------------------------------
# Draws cells/hyad.spice and writes build/gds/hyad.gds (or the path given) and its LEF abstract
# build/lef/hyad.lef. The blocks are the GDS of their own scripts (`make layout` draws them
# first); here they are placed, the three filter capacitors drawn as the kit's cap_cmim, and the
# nets between them wired. Hyad architecture, section 7.5. build() takes the tables below as its
# arguments, so that the channel hyad4 (layout/hyad4.py) draws its own top from its own tables.
#
# Floor plan, bottom up:
#   pins     every port of the macro on Metal3 at its bottom edge
#   channel  one Metal4 track a net that joins blocks (TRACKS below); each block port drops
#            onto its track on Metal3 from the block's bottom edge, where every block has its
#            ports; each macro pin runs down from its track on Metal3
#   blocks   in one row on the channel, each in its own tie rings, wired inside on Metal1 to 3
#   MIM      C1m, C2 (two units) and Cb (two units) over the blocks (Metal5 bottom plate,
#            TopMetal1 top plate); the DACs' and the conveyor's own MIMs lie over their blocks.
#            Each plate reaches its net's track by a Metal5 strap straight down into the channel
#            (the top plate by TopVia1 onto a Metal5 pad beside the bottom plate) and a Via4.
# Metal4 and Metal5 carry only this level's wiring over the blocks, whose own wiring stays on
# Metal1 to 3 (their MIM plates' via pads aside, which the straps keep clear of).
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyadlay import (M3, M4, M5, TM1, TOPV1, ROOT, WORK, label, pcells, q, rect, square,  # noqa: E402
                     via3, via4)

GDS_DIR = os.path.join(ROOT, 'build', 'gds')
LEF_DIR = os.path.join(ROOT, 'build', 'lef')

# ---- the blocks, left to right: instance, cell, and each port's net in the macro ----------
# (cells/hyad.spice); a port missing from the map is left unconnected (the gmS DAC's NB).
CODE = {p: p for p in ('F3', 'F2', 'F1', 'F0', 'QT1', 'QT0')}
BLOCKS = [
    ('XPN', 'hyad_pins', dict(VDD='VDD', VSS='VSS', NB='NB', **CODE)),
    ('XDF', 'hyad_dac', dict(VDD='VDD', VSS='VSS', IREF='IBIAS', QDIR='VSS', VMID='VMID', TN='TNF',
                             TP='TPF', CN='CNF', CP='CPF', NB='NB', **CODE)),
    ('XV', 'hyad_vdta', dict(VDD='VDD', VSS='VSS', A='IN', B='B', VMID='VMID', BP='BP', LP='LP',
                             LPX='LPX', HPF='HP', HPS='HP', TNF='TNF', TPF='TPF', CNF='CNF',
                             CPF='CPF', TNS='TNS', TPS='TPS', CNS='CNS', CPS='CPS')),
    ('XDS', 'hyad_dac2', dict(VDD='VDD', VSS='VSS', IREF='IBIAS', QDIR='VDD', VMID='VMID', TN='TNS',
                              TP='TPS', CN='CNS', CP='CPS', **CODE)),
    ('XM', 'hyad_mid', dict(VDD='VDD', VSS='VSS', VMID='VMID')),
    ('XP', 'hyad_pdr', dict(VDD='VDD', VSS='VSS', PDR='PDR', HP='HP', NB='NB', VMID='VMID')),
]
PINS = ['VDD', 'VSS', 'IBIAS', 'IN', 'PDR', 'LP', 'BP', 'HP', 'LPX', 'F3', 'F2', 'F1', 'F0', 'QT1', 'QT0']
BLOCK_GAP = 3.0          # block box to block box: wells of different nets need 1.8 (NW.b1)

# ---- the filter capacitors (cells/hyad.spice): instance, side (um), PLUS (top plate), MINUS
# (bottom plate), the block it lies over and the lower left corner of its Metal5 from the block's
# lower left corner, and where its straps leave it: 'left' puts both at the plate's left edge,
# the top plate's tab below the plate; 'right' both at its right edge, the tab to the right,
# for a capacitor whose straps pass beside a lower one.
CAPS = [
    ('XC2A', 61.94, 'B', 'VMID', 'XV', (0.5, 0.5), 'left'),
    ('XC1',  49.4,  'IN', 'VMID', 'XV', (16.0, 66.5), 'right'),
    ('XC2B', 61.94, 'B', 'VMID', 'XM', (0.5, 0.5), 'left'),
    ('XCBA', 56.57, 'VMID', 'VSS', 'XM', (8.9, 66.5), 'right'),
    ('XCBB', 56.57, 'VMID', 'VSS', 'XPN', (0.5, 0.5), 'left'),
]

# ---- channel -------------------------------------------------------------------------------
TRACK = 0.6              # Metal4 track pitch: 0.3 wide, 0.3 apart (Mn.b 0.21; Mn.e 0.24 beside a rail)
W_TRACK = 0.3
W_RAIL = 0.6             # VDD and VSS tracks
STUB = 0.3               # Metal3 stub width
CH_EDGE = 1.5            # block bottom to the first track, last track to the pins' row
PIN_H = 1.0              # macro pin shape height at the bottom edge
PIN_EDGE = 10.0          # the outermost macro pins from the macro's sides
STRAP = 2.0              # Metal5 strap width
MIM_M5 = 0.6             # the PCell's Metal5 beyond its MIM (MIM.c)
# Tracks from the blocks down: the blocks' own nets first, those with macro pins under them.
TRACKS = ['TNF', 'TPF', 'CNF', 'CPF', 'TNS', 'TPS', 'CNS', 'CPS', 'NB', 'B', 'VMID', 'IN', 'HP',
          'BP', 'LP', 'LPX', 'PDR', 'IBIAS', 'F3', 'F2', 'F1', 'F0', 'QT1', 'QT0', 'VDD', 'VSS']


def read_block(cell, top_name):
    """The block's GDS: its cells, its top cell, and its ports {net: (x, y) of the pin's centre,
    bottom edge y, pin box} from the Metal3 pin shapes and texts of the top cell."""
    path = os.path.join(GDS_DIR, cell + '.gds')
    if not os.path.exists(path):
        raise SystemExit('%s: %s is missing: `make layout` draws the blocks first' % (top_name, path))
    lib = gdstk.read_gds(path)
    tops = [c for c in lib.top_level() if c.name == cell]
    if not tops:
        raise SystemExit('%s: %s has no top cell %s' % (top_name, path, cell))
    top = tops[0]
    pins = [p for p in top.polygons if (p.layer, p.datatype) == (30, 2)]
    ports = {}
    for lab in top.labels:
        if (lab.layer, lab.texttype) != (30, 25):
            continue
        x, y = lab.origin
        box = [p.bounding_box() for p in pins
               if p.bounding_box()[0][0] - 1e-3 <= x <= p.bounding_box()[1][0] + 1e-3
               and p.bounding_box()[0][1] - 1e-3 <= y <= p.bounding_box()[1][1] + 1e-3]
        if not box:
            raise SystemExit('%s: %s: label %s on no Metal3 pin' % (top_name, cell, lab.text))
        ports[lab.text] = box[0]
    return lib.cells, top, ports


def cap_variant(side):
    return 'hyad_cmim_%s' % ('%g' % side).replace('.', 'p')


def build(out, blocks, pins, caps, tracks, name, lef):
    """Draws the top cell name into out and its LEF abstract into lef: blocks, pins, caps and
    tracks are tables as BLOCKS, PINS, CAPS and TRACKS above."""
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    names = set()
    placed = {}                       # inst -> (top cell, origin, ports)
    x = 0.0
    ych = None
    drawn = []
    for inst, cell, conn in blocks:
        cells, top, ports = read_block(cell, name)
        for c in cells:
            if c.name not in names:   # PCell variants shared by the two DACs come once
                names.add(c.name)
                lib.add(c)
        drawn.append((inst, cell, conn, top, ports))
    # channel height from the number of tracks
    ytrack, y = {}, 0.0
    for k, n in enumerate(tracks):         # top down from 0, then shifted over the pins' row
        if k:
            w0, w1 = (W_RAIL if m in ('VDD', 'VSS') else W_TRACK for m in (tracks[k - 1], n))
            y -= max(TRACK, (w0 + w1) / 2 + 0.3)
        ytrack[n] = y
    ych = q(PIN_H + CH_EDGE + W_RAIL / 2 - y + CH_EDGE)
    ytrack = {n: q(ych - CH_EDGE + v) for n, v in ytrack.items()}
    top = lib.new_cell(name)
    ends = {n: [] for n in tracks}    # x of everything that lands on a track
    stubs = []                        # Metal3 stub x (for the macro pins' choice)
    for inst, cell, conn, bt, ports in drawn:
        (bx0, by0), (bx1, by1) = bt.bounding_box()
        ox, oy = q(x - bx0), q(ych - by0)
        top.add(gdstk.Reference(bt, (ox, oy)))
        placed[inst] = (bt, (ox, oy), (bx1 - bx0, by1 - by0))
        missing = [p for p in conn if p not in ports]
        if missing:
            raise SystemExit('%s: %s (%s) has no pin for %s' % (name, inst, cell, missing))
        for port, ((px0, py0), (px1, py1)) in ports.items():
            net = conn.get(port)
            if net is None:
                continue
            if net not in ytrack:
                raise SystemExit('%s: %s.%s is on %s, which has no track' % (name, inst, port, net))
            cx = q(ox + (px0 + px1) / 2)
            y = ytrack[net]
            rect(top, M3, cx - STUB / 2, y - 0.145, cx + STUB / 2, oy + py1)
            via3(top, cx, y)
            ends[net].append(cx)
            stubs.append(cx)
        x = q(x + bx1 - bx0 + BLOCK_GAP)
    width = q(x - BLOCK_GAP)

    # ---- capacitors: PCell, straps to the channel ----
    sides = sorted({c[1] for c in caps})
    cpath = os.path.join(WORK, '%s_caps.gds' % name)
    cc = pcells({cap_variant(s): ('cmim', {'w': '%gu' % s, 'l': '%gu' % s}) for s in sides}, cpath)
    for c in cc.values():
        if c.name not in names:
            names.add(c.name)
            lib.add(c)
    for inst, side, plus, minus, over, (dx, dy), exit_ in caps:
        bt, (ox, oy), _ = placed[over]
        (bx0, by0), _ = bt.bounding_box()
        mx, my = q(ox + bx0 + dx + MIM_M5), q(oy + by0 + dy + MIM_M5)   # MIM's lower left
        top.add(gdstk.Reference(cc[cap_variant(side)], (mx, my)))
        if exit_ == 'left':
            # bottom plate (MINUS): a Metal5 strap down from the plate's lower left corner; top
            # plate (PLUS): a TopMetal1 tab down past the bottom plate, TopVia1 onto a Metal5 pad
            # 1.9 um under the plate's Metal5, a strap down from it, 1 um clear of the other
            sx = q(mx - MIM_M5 + STRAP / 2)
            tx = q(mx + side + MIM_M5 - STRAP / 2 - 1.0)
            ty = q(my - MIM_M5 - 2.5)
            rect(top, TM1, tx - 1.0, ty - 1.0, tx + 1.0, my + 1.0)
        else:
            # both straps at the right: the bottom plate's at its right edge, the top plate's
            # tab to the right, TopVia1 1.9 um clear of the plate's Metal5, its strap beside it
            sx = q(mx + side + MIM_M5 - STRAP / 2)
            tx = q(mx + side + MIM_M5 + 2.5)
            ty = q(my + 1.5)
            rect(top, TM1, mx + side - 1.0, ty - 1.0, tx + 1.0, ty + 1.0)
        rect(top, M5, sx - STRAP / 2, ytrack[minus] - 0.145, sx + STRAP / 2, my)
        via4(top, sx, ytrack[minus])
        ends[minus].append(sx)
        square(top, TOPV1, tx, ty, 0.42)
        rect(top, M5, tx - STRAP / 2, ytrack[plus] - 0.145, tx + STRAP / 2, ty + 0.6)
        via4(top, tx, ytrack[plus])
        ends[plus].append(tx)

    # ---- macro pins: a Metal3 stub from the track down to the bottom edge ----
    # spread evenly along the edge, in the order of their nets' mean x, so that the chip's
    # router (and the picture's labels) find them apart
    taken = list(stubs)
    order = sorted(pins, key=lambda n: sum(ends[n]) / len(ends[n]))
    pitch = (width - 2 * PIN_EDGE) / (len(order) - 1)
    for k, net in enumerate(order):
        want = PIN_EDGE + k * pitch
        cand = [q(0.6 + k * TRACK) for k in range(int((width - 1.2) / TRACK) + 1)]
        cand = [c for c in cand if all(abs(c - t) >= TRACK for t in taken)]
        if not cand:
            raise SystemExit('%s: no room for pin %s' % (name, net))
        cx = min(cand, key=lambda c: abs(c - want))
        taken.append(cx)
        rect(top, M3, cx - STUB / 2, 0.0, cx + STUB / 2, ytrack[net] + 0.145)
        via3(top, cx, ytrack[net])
        ends[net].append(cx)
        label(top, M3, net, cx - STUB / 2, 0.0, cx + STUB / 2, PIN_H)

    # ---- tracks ----
    for net, xs in ends.items():
        if len(xs) < 2:
            raise SystemExit('%s: net %s has %d ends' % (name, net, len(xs)))
        w = W_RAIL if net in ('VDD', 'VSS') else W_TRACK
        y = ytrack[net]
        rect(top, M4, min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    write_lef(top, lef, (x0, y0, x1, y1))
    print('%s: %.1f x %.1f um = %.0f um2 -> %s, %s' % (name, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), out, lef))
    for inst, (bt, (ox, oy), (w, h)) in placed.items():
        print('  %-4s %-10s at (%.1f, %.1f)  %.1f x %.1f um = %.0f um2' % (inst, bt.name, ox, oy, w, h, w * h))


# each pin's use and direction in the LEF (datasheet, section 2): the code and trim pins are
# static logic levels, the rest analog currents and the supply
PIN_USE = dict(VDD=('POWER', 'INOUT'), VSS=('GROUND', 'INOUT'), IBIAS=('ANALOG', 'INPUT'),
               IN=('ANALOG', 'INPUT'), PDR=('ANALOG', 'INOUT'), LP=('ANALOG', 'OUTPUT'),
               BP=('ANALOG', 'OUTPUT'), HP=('ANALOG', 'OUTPUT'), LPX=('ANALOG', 'OUTPUT'),
               BP1=('ANALOG', 'OUTPUT'),
               **{p: ('SIGNAL', 'INPUT') for p in ('F3', 'F2', 'F1', 'F0', 'QT1', 'QT0')})
LEF_METALS = [('Metal1', 8), ('Metal2', 10), ('Metal3', 30), ('Metal4', 50), ('Metal5', 67), ('TopMetal1', 126)]


def write_lef(top, path, box):
    """A LEF abstract: the macro's size, each pin's Metal3 shape, and every metal layer of the
    macro's area as an obstruction, less a clear strip over each pin."""
    x0, y0, x1, y1 = box
    pins = {}
    for p in top.polygons:
        if (p.layer, p.datatype) == (30, 2):
            (a, b), (c, d) = p.bounding_box()
            pins[(a, b, c, d)] = None
    for lab in top.labels:
        lx, ly = lab.origin
        for k in pins:
            if k[0] - 1e-3 <= lx <= k[2] + 1e-3 and k[1] - 1e-3 <= ly <= k[3] + 1e-3:
                pins[k] = lab.text
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             'MACRO %s' % top.name, '  CLASS BLOCK ;', '  ORIGIN %.3f %.3f ;' % (-x0, -y0),
             '  FOREIGN %s %.3f %.3f ;' % (top.name, x0, y0), '  SIZE %.3f BY %.3f ;' % (x1 - x0, y1 - y0),
             '  SYMMETRY X Y ;']
    for (a, b, c, d), net in sorted(pins.items(), key=lambda kv: (kv[1], kv[0])):
        use, direction = PIN_USE[net]
        lines += ['  PIN %s' % net, '    DIRECTION %s ;' % direction, '    USE %s ;' % use,
                  '    PORT', '      LAYER Metal3 ;',
                  '        RECT %.3f %.3f %.3f %.3f ;' % (a, b, c, d), '    END', '  END %s' % net]
    lines += ['  OBS']
    for name, _ in LEF_METALS:
        lines += ['    LAYER %s ;' % name]
        if name == 'Metal3':        # everything above the pins' row
            lines += ['      RECT %.3f %.3f %.3f %.3f ;' % (x0, y0 + PIN_H, x1, y1)]
        else:
            lines += ['      RECT %.3f %.3f %.3f %.3f ;' % (x0, y0, x1, y1)]
    lines += ['  END', 'END %s' % top.name, '', 'END LIBRARY', '']
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, 'w') as f:
        f.write('\n'.join(lines))


if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(GDS_DIR, 'hyad.gds'),
          BLOCKS, PINS, CAPS, TRACKS, 'hyad', os.path.join(LEF_DIR, 'hyad.lef'))
