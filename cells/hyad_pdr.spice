* hyad_pdr: photodiode-return conveyor (Hyad architecture, sections 1 "HP" and 2; design review
* R1, R6, R8).
* Ports: VDD VSS PDR HP NB.
*   PDR: the photodiode anode; the photocurrent Ipd flows into PDR.
*   HP:  high-impedance current output; it sources +Ipd (the conveyor passes -Ib unfolded, where
*        Ib = -Ipd is what the photodiode branch delivers into node A).
*   NB:  master bias gate (diode-connected sg13_lv_nmos w=4u l=16u at 50 nA, in the DAC).
* Topology: a biased NMOS sink at PDR draws Ic to VSS; a common-gate NMOS (source PDR, drain HP)
* carries Ic - Ipd; a matched PMOS source feeds Ic into HP, so HP = Ic - (Ic - Ipd) = +Ipd.
*   - sink: 7 split-length units on NB (bottom w=4u l=16u, four master units wide; top w=16u l=4u
*     shields it), Ic ~ 0.43 uA at tt on the DAC's master (see below);
*   - PMOS source: 7 split-length units (the split is the cascode) mirrored 1:7 from a reference
*     branch that replicates the main branch: one sink unit under a 1/6 copy of the common-gate
*     device (so the reference sink sees the same VDS as the main sink), under a PMOS diode;
*   - common-gate bias VB: a replica diode stack: a diode at the sink's density (its VGS tracks
*     NB, i.e. the sink's VGS) under a diode at ~4x the common-gate device's density, so PDR sits
*     ~n*UT*ln4 above the sink's VGS: the sink stays saturated at every corner and the
*     photodiode stays reverse biased. A quiet long PMOS feeds it; 1.5 pF bypasses it.
* Start-up: VB is fed from the supply, not from the mirror, so no zero-current state exists
* (a VB fed from the PMOS mirror formed a loop through XNRC that did not start at ss).
* Supply: Ic + reference (1/7 of Ic) + VB stack (~24 nA): 0.50 uA at tt on the DAC's master
* (0.37 uA against the single w=4u l=16u diode this block was first sized on).
* Misuse (review R8), hand runs with HP held at 0.55 V and NB from the first, single-diode stand-in: PDR open: PDR stays at its level (0.21 V
* at tt), the common-gate device carries the whole sink current, HP = +0.2 nA (tt), supply
* 0.37 uA. PDR shorted to VSS: the common-gate device (VGS = VB) draws 50 uA (tt), 82 uA (ss),
* 20 uA (ff) into HP from whatever holds HP; the block's own supply stays 0.34-0.41 uA.
* Figures from benches/pdr_rin.sp (Ipd = 90 nA DC, 2 pF photodiode, HP held at 0.55 V; signoff
* sim, schematic):
*   corner  pdr_v  ipdr_ua  rin_kohm(200k/1k)  hp_gain(1k/200k)  hp_comp_pct  hp_dc_na  vn_pdr_nv
*   tt      0.209  0.497    85 / 86            0.996 / 0.963     1.01         +0.25     127
*   ss      0.229  0.542    69 / 68            0.996 / 0.972     0.98         +0.16     110
*   ff      0.173  0.463    108 / 109          0.991 / 0.939     1.87         +0.87     144
*   (signoff sim ... pdr_rin --corner C, with NB from a copy of the DAC's master stack: four
*   w=1u l=16u units under a cascode replica. The DAC's master was rebuilt so after this block was
*   sized; a w=4u unit here carries more than four w=1u master units (narrow-width effect), so Ic
*   is ~40% above its first design and varies more over corners; Rin only improves.)
*   rin at Ipd = 90 nA; hp_dc_na at the 30 nA ambient point; vn_pdr_nv (nV/sqrt(Hz)) at 43.5 kHz,
*   ambient point (.noise estimate). hp_dc_na is systematic; 20 fixed-seed mismatch samples at tt
*   (hand run, mos_tt_mismatch) gave sigma 3.5 nA, by hand estimate mostly from the 1:7 reference
*   (its one sink unit and one PMOS unit are copied 7 times).
.subckt hyad_pdr VDD VSS PDR HP NB
* --- sink: 7 separate units (independent mismatch draws), ~60 nA each at tt. Bottom: the
* w=4u l=16u unit on NB (the width of the DAC's four w=1u master units, but one device: it carries
* ~1.4 x 50 nA at tt), weak inversion, l=16u to track the master's VGS.
* Top: w=16u l=4u, 4x wider and short, deep weak inversion on the same gate: it holds the bottom's
* VDS at 50-80 mV and raised the unit's output resistance ~10x in unit trials (the long NMOS
* alone moves ~2.5% per 100 mV of VDS in this kit, even at l=16u).
XSA1 s1 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB1 PDR NB s1 VSS sg13_lv_nmos w=16u l=4u ng=4
XSA2 s2 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB2 PDR NB s2 VSS sg13_lv_nmos w=16u l=4u ng=4
XSA3 s3 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB3 PDR NB s3 VSS sg13_lv_nmos w=16u l=4u ng=4
XSA4 s4 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB4 PDR NB s4 VSS sg13_lv_nmos w=16u l=4u ng=4
XSA5 s5 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB5 PDR NB s5 VSS sg13_lv_nmos w=16u l=4u ng=4
XSA6 s6 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB6 PDR NB s6 VSS sg13_lv_nmos w=16u l=4u ng=4
XSA7 s7 NB VSS VSS sg13_lv_nmos w=4u l=16u
XSB7 PDR NB s7 VSS sg13_lv_nmos w=16u l=4u ng=4
* --- common gate: carries Ic - Ipd (210 nA at the 90 nA trough to 270 nA at 30 nA ambient, tt);
* W/L = 12 puts it in deep weak inversion (~20 nA per square) so the source conductance is close to
* I/UT: input 1/gms ~ 100 kohm at the trough. l=2u: its drain is held by HP; ng=6 folds it.
XCG HP VB PDR VSS sg13_lv_nmos w=24u l=2u ng=6
* --- PMOS source: 7 separate split-length units on GP, one sink unit's current each. Bottom w=2u l=8u (W/L 1/4,
* weak-moderate inversion, VSG ~ 0.38 V at tt) sets the current and sits at 65-80 mV VSD; top
* w=8u l=4u (8x the bottom's W/L, deep weak inversion) cascodes it: HP current within 0.7% (tt)
* of its 0.55 V value from HP = 0.3 V to VDD - 0.28 V. Gate area kept to 48 um2 a unit: the kit's PMOS
* gate current (~0.4 pA/um2 at tt, ~0.8 at ff) flows into GP and starves the reference; with
* w=4u l=16u halves it cost -1.9 nA (tt) and -4.3 nA (ff) of HP DC in trials.
XPA1 p1 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB1 HP GP p1  VDD sg13_lv_pmos w=8u l=4u
XPA2 p2 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB2 HP GP p2  VDD sg13_lv_pmos w=8u l=4u
XPA3 p3 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB3 HP GP p3  VDD sg13_lv_pmos w=8u l=4u
XPA4 p4 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB4 HP GP p4  VDD sg13_lv_pmos w=8u l=4u
XPA5 p5 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB5 HP GP p5  VDD sg13_lv_pmos w=8u l=4u
XPA6 p6 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB6 HP GP p6  VDD sg13_lv_pmos w=8u l=4u
XPA7 p7 GP VDD VDD sg13_lv_pmos w=2u l=8u
XPB7 HP GP p7  VDD sg13_lv_pmos w=8u l=4u
* --- reference branch (1/7 of the main branch): PMOS diode = one PMOS unit; XNRC = 1/6 of the
* common-gate device (its density at the 30 nA ambient point), so xr sits at PDR's level and the
* reference sink unit sees the main sink's VDS; XNRB/XNRA = one sink unit.
XPRA pr GP VDD VDD sg13_lv_pmos w=2u l=8u
XPRB GP GP pr  VDD sg13_lv_pmos w=8u l=4u
XNRC GP VB xr  VSS sg13_lv_nmos w=4u l=2u
XNRB xr NB xs  VSS sg13_lv_nmos w=16u l=4u ng=4
XNRA xs NB VSS VSS sg13_lv_nmos w=4u l=16u
* --- VB replica stack, ~24 nA at tt (16 nA at ss, 30 nA at ff). Feeder: a long, narrow PMOS with
* its gate on VSS (12 series units w=0.15u l=20u, W/L = 1/1600, strong inversion): it needs no
* bias, so VB comes up with the supply, and at low gm/ID its current noise is well below a
* weak-inversion mirror's. In trials, a feeder mirrored from NB through its own PMOS diode, even
* with 5 pF on VB, left 440 nV/sqrt(Hz) on PDR at 10 kHz (220 nV here, with 1.5 pF); a feeder
* taken from GP looped VB through the reference and did not start at ss. Its current moves with
* VDD and Vtp; PDR moves only by n*UT*ln of it.
XQF1  f1  VSS VDD VDD sg13_lv_pmos w=0.15u l=20u
XQF2  f2  VSS f1  VDD sg13_lv_pmos w=0.15u l=20u
XQF3  f3  VSS f2  VDD sg13_lv_pmos w=0.15u l=20u
XQF4  f4  VSS f3  VDD sg13_lv_pmos w=0.15u l=20u
XQF5  f5  VSS f4  VDD sg13_lv_pmos w=0.15u l=20u
XQF6  f6  VSS f5  VDD sg13_lv_pmos w=0.15u l=20u
XQF7  f7  VSS f6  VDD sg13_lv_pmos w=0.15u l=20u
XQF8  f8  VSS f7  VDD sg13_lv_pmos w=0.15u l=20u
XQF9  f9  VSS f8  VDD sg13_lv_pmos w=0.15u l=20u
XQF10 f10 VSS f9  VDD sg13_lv_pmos w=0.15u l=20u
XQF11 f11 VSS f10 VDD sg13_lv_pmos w=0.15u l=20u
XQF12 VB  VSS f11 VDD sg13_lv_pmos w=0.15u l=20u
* XMRS: diode at about the sink's density (w=2u l=16u at ~20 nA ~ w=4u l=16u at ~43 nA), so z is
* the sink's VGS and tracks NB over corners. XMRC: W/L = 1/4 at ~20 nA is ~4x the common-gate
* device's density, so VB - z exceeds the common-gate VGS by ~n*UT*ln4: PDR = z + 40..65 mV.
XMRC VB VB z   VSS sg13_lv_nmos w=1u l=4u
XMRS z  z  VSS VSS sg13_lv_nmos w=2u l=16u
* --- VB bypass, 1.5 pF MIM to VSS (32 x 32 um). PDR follows VB, and PDR's noise reaches node A
* through the photodiode's 2 pF (as sCpd*v, like VMID's). Unbypassed, the stack's own noise left
* ~210 nV/sqrt(Hz) on PDR at 40 kHz (tt); with 1.5 pF, ~150 nV. Larger C filters more but slows
* the start (VB is charged by the ~20 nA feeder): 5 pF took 200 us at ss.
XCVB VB VSS cap_cmim w=32u l=32u
.ends hyad_pdr
