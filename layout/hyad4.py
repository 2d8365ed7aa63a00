#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hyad4.py  layout of the fourth-order channel hyad4: hyad's floor plan and a second core
# ------------------------------------------------------------------------------
# Draws cells/hyad4.spice and writes build/gds/hyad4.gds (or the path given) and its LEF abstract
# build/lef/hyad4.lef, through layout/hyad.py's build() with the tables below. Hyad architecture,
# section 7.6.
#
# Floor plan: the macro hyad's row and channel, with the second core XV2 (the same GDS as XV)
# placed right of XV, and stage 2's capacitors over block area that hyad leaves free:
#   XC1S    over XV2 (65.8 um of Metal5 on a 73.9 um wide core), the place hyad's XC2A has on XV
#   XC2C,   stacked over the DAC XDS's left 85 um, which carries neither its own MIM (that lies
#   XC2D    over its right 40 um) nor any Metal4 or Metal5; the upper unit reaches above the DAC
#           and 4.9 um above the conveyor, its straps passing 1 um right of the lower one
# Stage 1's five capacitors keep hyad's places, and every capacitor's bottom plate is VMID or
# VSS, so only quiet nets face the blocks' wiring. The channel costs the core's width and gap
# (76.9 um), one more track (A2, B2 and BP1 come, HP and LPX go) and the upper C2 unit's 4.9 um
# above the row: 580.5 x 154.3 um against hyad's 503.6 x 148.8 (make layout). A capacitor field of its own for
# the two C2 units would cost another 66 um of width for area that XDS leaves free. The two
# cores lie side by side, so that the gate tracks that both use and A2, from XV's BP port to
# XV2's A port and XC1S, stay short. A narrower row would need a block over another (the pin
# pulls XPN over the mid-rail XM would save up to 30 um of width, less the room for its leads),
# with leads routed past the lower block: no longer one row on one channel, so not taken.
# Every port that cells/hyad4.spice ties to VSS (XV's LPX and HPS, XP's HP, XV2's LP, LPX, HPF and
# HPS) drops onto the VSS rail of the channel, as any other port onto its net's track.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hyad import BLOCKS, CAPS, GDS_DIR, LEF_DIR, build  # noqa: E402

# ---- the blocks, left to right (cells/hyad4.spice) --------------------------------------
GATES = {p: p for p in ('TNF', 'TPF', 'CNF', 'CPF', 'TNS', 'TPS', 'CNS', 'CPS')}
CONN = {inst: conn for inst, _, conn in BLOCKS}          # hyad's, for the blocks that are the same
BLOCKS4 = [
    ('XPN', 'hyad_pins', CONN['XPN']),
    ('XDF', 'hyad_dac', CONN['XDF']),
    ('XV', 'hyad_vdta', dict(VDD='VDD', VSS='VSS', A='IN', B='B', VMID='VMID', BP='A2', LP='LP',
                             LPX='VSS', HPF='BP1', HPS='VSS', **GATES)),
    ('XV2', 'hyad_vdta', dict(VDD='VDD', VSS='VSS', A='A2', B='B2', VMID='VMID', BP='BP', LP='VSS',
                              LPX='VSS', HPF='VSS', HPS='VSS', **GATES)),
    ('XDS', 'hyad_dac2', CONN['XDS']),
    ('XM', 'hyad_mid', CONN['XM']),
    ('XP', 'hyad_pdr', dict(VDD='VDD', VSS='VSS', PDR='PDR', HP='VSS', NB='NB', VMID='VMID')),
]
PINS4 = ['VDD', 'VSS', 'IBIAS', 'IN', 'PDR', 'LP', 'BP', 'BP1', 'F3', 'F2', 'F1', 'F0', 'QT1', 'QT0']

# ---- the filter capacitors: stage 1's as in hyad, then stage 2's (as hyad.py's CAPS) -----
CAPS4 = CAPS + [
    ('XC1S', 64.6, 'A2', 'VMID', 'XV2', (0.5, 0.5), 'left'),      # 6.27 pF
    ('XC2C', 65.1, 'B2', 'VMID', 'XDS', (0.5, 0.5), 'left'),
    ('XC2D', 65.1, 'B2', 'VMID', 'XDS', (3.5, 67.66), 'right'),   # straps 1 um right of XC2C
]

# ---- channel: the blocks' own nets first, those with macro pins under them -------------
TRACKS4 = ['TNF', 'TPF', 'CNF', 'CPF', 'TNS', 'TPS', 'CNS', 'CPS', 'NB', 'B', 'B2', 'A2', 'VMID',
           'IN', 'BP1', 'BP', 'LP', 'PDR', 'IBIAS', 'F3', 'F2', 'F1', 'F0', 'QT1', 'QT0', 'VDD', 'VSS']

if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(GDS_DIR, 'hyad4.gds'),
          BLOCKS4, PINS4, CAPS4, TRACKS4, 'hyad4', os.path.join(LEF_DIR, 'hyad4.lef'))
