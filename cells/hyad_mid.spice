*-------------------------------------------------------------------------------
* hyad_mid.spice  mid-rail generator: PMOS diode over NMOS diode
*-------------------------------------------------------------------------------
* Hyad architecture, sections 2 and 3; design review R3, R10. Ports: VDD VSS VMID.
*
* One branch: a PMOS diode (VDD to VMID) over an NMOS diode (VMID to VSS). VMID is the signal
* ground of both transconductors' inputs and of both filter capacitors. VMID = Vgs of the NMOS
* diode, so it tracks the NMOS input pair's Vgs, and VDD - VMID tracks the PMOS pair's Vsg. It
* self-biases: no start-up circuit.
*
* Sizing. VMID ~ 0.55 V fixes both diodes' Vgs, so their inversion level (gm/ID ~ 7 /V each, the
* low edge of strong inversion) is set by the supply and the kit's thresholds, not by the size;
* W/L sets only the current, and the P-to-N ratio VMID. The white noise on VMID is
* sqrt(4kT x 1.1 / gsum), gsum = gmn + gmp = 1/Rout, worst at ss, 1.08 V, 70 C; the current is
* largest at ff, 1.32 V, 0 C, and review R10 bounds it to 2 uA. gsum there per uA here is ~3.95
* uS/uA whatever the size, L or folding (hand sweeps, design notes 30), so the branch is scaled
* to share the margin: 53 nV/rtHz against 55, 1.94 uA against 2. The gate area (P 6400 um2,
* N 1800 um2) keeps 1/f below the white floor at 1 kHz; it puts ~45 pF on VMID.
* Channel length (review S5): each diode is a series stack of separate l = 10 um instances on one
* gate, as one drawn device per finger row.
* Cost of the gate area: the ~45 pF on VMID, mostly P gate returned to VDD, carries more supply
* ripple onto VMID (psr 1.75 nA at ss, was 1.42) and slows the start (164 us at ss, was 140).
*
* Figures from benches/mid_noise.sp (1 pF load, no bypass; .noise estimate; 2026-12-25):
* signoff sim signoff/hyad.toml mid_noise --corner C, and benches/crossings.toml at the two
* binding crossings (--at temp=T --at vdd=V).
*   corner            vmid_v  imid_ua  rout_kohm  C on VMID  vn_1k  vn_10k  vn_max (nV/rtHz)
*   tt                0.541   1.065    81.0       44.8 pF    39.9   37.9    39.9
*   ss                0.465   0.534    110.6      42.9 pF    43.2   40.7    43.2
*   ff                0.629   1.695    69.2       45.9 pF    40.9   38.9    40.9
*   ss 1.08 V 70 C    0.475   0.543    131.2      42.4 pF    53.2   49.5    53.2   (limit 55)
*   ff 1.32 V 0 C     0.606   1.937    55.0       46.8 pF    32.4   30.7    32.4   (bound 2 uA)
.subckt hyad_mid VDD VSS VMID

*---- PMOS diode: W/L = 40/160 in 16 units, ~1.07 uA at tt ---------------------
XP1   VMID  VMID  p1    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8  ; W/L 1/4 with 16 units: Vsg ~ 0.66 V at tt; 6400 um2 against 1/f
XP2   p1    VMID  p2    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP3   p2    VMID  p3    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP4   p3    VMID  p4    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP5   p4    VMID  p5    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP6   p5    VMID  p6    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP7   p6    VMID  p7    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP8   p7    VMID  p8    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP9   p8    VMID  p9    VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP10  p9    VMID  p10   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP11  p10   VMID  p11   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP12  p11   VMID  p12   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP13  p12   VMID  p13   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP14  p13   VMID  p14   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP15  p14   VMID  p15   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8
XP16  p15   VMID  VDD   VDD  sg13_lv_pmos  w=40u  l=10u  ng=8

*---- NMOS diode: W/L = 9/200 in 20 units, VMID = Vgs = 0.54 V at tt -----------
XN1   VMID  VMID  n1    VSS  sg13_lv_nmos  w=9u   l=10u        ; W/L 1/22 sets VMID at the P diode's current; 1800 um2 against 1/f
XN2   n1    VMID  n2    VSS  sg13_lv_nmos  w=9u   l=10u
XN3   n2    VMID  n3    VSS  sg13_lv_nmos  w=9u   l=10u
XN4   n3    VMID  n4    VSS  sg13_lv_nmos  w=9u   l=10u
XN5   n4    VMID  n5    VSS  sg13_lv_nmos  w=9u   l=10u
XN6   n5    VMID  n6    VSS  sg13_lv_nmos  w=9u   l=10u
XN7   n6    VMID  n7    VSS  sg13_lv_nmos  w=9u   l=10u
XN8   n7    VMID  n8    VSS  sg13_lv_nmos  w=9u   l=10u
XN9   n8    VMID  n9    VSS  sg13_lv_nmos  w=9u   l=10u
XN10  n9    VMID  n10   VSS  sg13_lv_nmos  w=9u   l=10u
XN11  n10   VMID  n11   VSS  sg13_lv_nmos  w=9u   l=10u
XN12  n11   VMID  n12   VSS  sg13_lv_nmos  w=9u   l=10u
XN13  n12   VMID  n13   VSS  sg13_lv_nmos  w=9u   l=10u
XN14  n13   VMID  n14   VSS  sg13_lv_nmos  w=9u   l=10u
XN15  n14   VMID  n15   VSS  sg13_lv_nmos  w=9u   l=10u
XN16  n15   VMID  n16   VSS  sg13_lv_nmos  w=9u   l=10u
XN17  n16   VMID  n17   VSS  sg13_lv_nmos  w=9u   l=10u
XN18  n17   VMID  n18   VSS  sg13_lv_nmos  w=9u   l=10u
XN19  n18   VMID  n19   VSS  sg13_lv_nmos  w=9u   l=10u
XN20  n19   VMID  VSS   VSS  sg13_lv_nmos  w=9u   l=10u
.ends hyad_mid
