*-------------------------------------------------------------------------------
* hyad_pdr.spice  photodiode-return conveyor
*-------------------------------------------------------------------------------
* Hyad architecture, sections 1 "HP" and 2; design review R1, R6, R8.
*
* Ports
*   PDR   the photodiode anode; the photocurrent Ipd flows into PDR
*   HP    high-impedance current output; it sources +Ipd (the conveyor passes -Ib unfolded, where
*         Ib = -Ipd is what the photodiode branch delivers into node A)
*   NB    gate of the master diode in gmF's DAC (four w = 1 um units, 8 + 8 um, at 50 nA)
*
* A biased NMOS sink at PDR draws Ic to VSS; a common-gate NMOS (source PDR, drain HP) carries
* Ic - Ipd; a matched PMOS source feeds Ic into HP, so HP = Ic - (Ic - Ipd) = +Ipd.
*   - sink: split-length units on NB, each three of the master's units under a wide short shield;
*   - PMOS source: as many split-length units (the split is the cascode), mirrored from a
*     reference branch that replicates one unit of the main branch: one sink unit under a copy of
*     the common-gate device at its density (so the reference sink sees the main sink's Vds),
*     under a PMOS diode;
*   - common-gate bias VB: a replica diode stack, a diode at the sink's density (its Vgs tracks NB)
*     under a diode at ~4x the common-gate device's density, so PDR sits ~n UT ln4 above the
*     sink's Vgs: the sink stays saturated and the photodiode reverse biased at every corner. A
*     quiet long PMOS feeds it; 1.5 pF bypasses it.
* Start-up: VB is fed from the supply, not from the mirror, so no zero-current state exists (a VB
* fed from the PMOS mirror formed a loop through XNRC that did not start at ss, design notes 17).
* Channel length (review S5): every device is at most 10 um long; longer channels are series
* instances on one gate.
* Supply: Ic + reference (Ic/10) + VB stack (~24 nA) = 0.40 uA at tt (review R6's budget 0.4 uA).
* Misuse (review R8): PDR open and PDR shorted, hand runs on the first sizing, are in the design
* notes; not rerun on this sizing.
*
* Figures from benches/pdr_rin.sp (Ipd = 90 nA DC, 2 pF photodiode, HP held at 0.55 V; .noise
* estimate; 2026-12-25), `signoff sim signoff/hyad.toml pdr_rin --corner C` on a scratch copy
* whose bench makes NB from the restacked master (two w 1 l 8 um m = 4 in series, design notes
* 31; the committed bench still copies the old single 16 um master and reads Rin 174 kohm at tt):
*   corner          pdr_v  ipdr_ua  rin_kohm(200k/1k)  hp_gain_200k  hp_comp_pct  hp_dc_na  vn_pdr_nv
*   tt              0.232  0.402    108 / 108          0.947         0.68         -0.27     129
*   ss              0.263  0.387    101 / 101          0.952         0.46         -0.25     113
*   ff              0.183  0.425    116 / 117          0.934         1.95         +0.06     144
*   ss 1.08 V 70 C  0.197  0.391    121 / 122          0.933         0.63         -0.27     117
*   rin at Ipd = 90 nA; hp_dc_na at the 30 nA ambient point; vn_pdr_nv at 43.5 kHz.
.subckt hyad_pdr VDD VSS PDR HP NB

*---- sink: 10 units on NB, three master units each, Ic ~ 345 nA at tt ---------
* Each unit's bottom is three of the master's unit devices (w 1 um, 8 + 8 um on one gate), so it
* copies 37.5 nA by count, not by width (design notes 19 and 32). The wide, short top on the same
* gate holds the bottom's Vds at 50-80 mV and raised the unit's output resistance ~10x in unit
* trials (the long NMOS alone moves ~2.5% per 100 mV of Vds in this kit).
XSA1   s1a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3     ; three master units (the master is m=4)
XSM1   s1    NB    s1a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3     ; with XSA, the master's 16 um channel
XSB1   PDR   NB    s1    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4    ; shield: 16x the bottom's W/L, deep weak inversion
XSA2   s2a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM2   s2    NB    s2a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB2   PDR   NB    s2    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA3   s3a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM3   s3    NB    s3a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB3   PDR   NB    s3    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA4   s4a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM4   s4    NB    s4a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB4   PDR   NB    s4    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA5   s5a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM5   s5    NB    s5a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB5   PDR   NB    s5    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA6   s6a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM6   s6    NB    s6a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB6   PDR   NB    s6    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA7   s7a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM7   s7    NB    s7a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB7   PDR   NB    s7    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA8   s8a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM8   s8    NB    s8a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB8   PDR   NB    s8    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA9   s9a   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM9   s9    NB    s9a   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB9   PDR   NB    s9    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4
XSA10  s10a  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSM10  s10   NB    s10a  VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XSB10  PDR   NB    s10   VSS  sg13_lv_nmos  w=12u   l=4u   ng=4

*---- common gate: Ic - Ipd, 255 nA at the 90 nA trough, 315 nA at the ambient -
* Deep weak inversion, so its source conductance is close to I/UT: Rin ~ UT/(Ic - Ipd), 108 kohm
* at the trough at tt, highest hot (review R6: at most 140 kohm).
XCG    HP    VB    PDR   VSS  sg13_lv_nmos  w=24u   l=2u   ng=6    ; W/L 12, ~25 nA a square; l 2 um: HP holds its drain

*---- PMOS source: 10 split-length units on GP, one sink unit's current each ---
* Bottom w 2 l 8 um (W/L 1/4, weak-moderate inversion) sets the current at 65-80 mV Vsd; top w 8 l 4 um
* (8x its W/L, deep weak inversion) cascodes it: HP within 0.7% (tt) of its 0.55 V value from 0.3 V
* to VDD - 0.28 V. 48 um2 of gate a unit: the kit's PMOS gate current (~0.4 pA/um2 at tt, ~0.8
* at ff) flows into GP and starves the reference (design notes 15).
XPA1   p1    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u           ; sets the current
XPB1   HP    GP    p1    VDD  sg13_lv_pmos  w=8u    l=4u           ; split-length cascode
XPA2   p2    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB2   HP    GP    p2    VDD  sg13_lv_pmos  w=8u    l=4u
XPA3   p3    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB3   HP    GP    p3    VDD  sg13_lv_pmos  w=8u    l=4u
XPA4   p4    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB4   HP    GP    p4    VDD  sg13_lv_pmos  w=8u    l=4u
XPA5   p5    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB5   HP    GP    p5    VDD  sg13_lv_pmos  w=8u    l=4u
XPA6   p6    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB6   HP    GP    p6    VDD  sg13_lv_pmos  w=8u    l=4u
XPA7   p7    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB7   HP    GP    p7    VDD  sg13_lv_pmos  w=8u    l=4u
XPA8   p8    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB8   HP    GP    p8    VDD  sg13_lv_pmos  w=8u    l=4u
XPA9   p9    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB9   HP    GP    p9    VDD  sg13_lv_pmos  w=8u    l=4u
XPA10  p10   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB10  HP    GP    p10   VDD  sg13_lv_pmos  w=8u    l=4u

*---- reference branch: 1/10 of the main branch --------------------------------
* PMOS diode = one PMOS unit; XNRC at the common-gate device's density at the 30 nA ambient
* point (24 um x 34.5/315 nA), so xr sits at PDR's level and the reference sink unit sees the main
* sink's Vds.
XPRA   pr    GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u           ; one PMOS unit
XPRB   GP    GP    pr    VDD  sg13_lv_pmos  w=8u    l=4u
XNRC   GP    VB    xr    VSS  sg13_lv_nmos  w=2.6u  l=2u           ; XCG's density, 1/10 of Ic
XNRB   xr    NB    xs    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4    ; one sink unit
XNRM   xs    NB    xsa   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XNRA   xsa   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3

*---- VB replica stack, ~24 nA at tt (16 nA at ss, 30 nA at ff) ----------------
* Feeder: a long narrow PMOS, gate on VSS (24 series units of w 0.15 l 10 um, W/L = 1/1600, strong
* inversion): it needs no bias, so VB comes up with the supply, and at low gm/ID its current noise
* is well below a weak-inversion mirror's (a feeder mirrored from NB left 440 nV/rtHz on PDR at
* 10 kHz, design notes 18). Its current moves with VDD and Vtp; PDR moves only by n UT ln of it.
XQF1   f1    VSS   VDD   VDD  sg13_lv_pmos  w=0.15u l=10u          ; W/L 1/1600 in all: ~24 nA, no bias needed
XQF2   f2    VSS   f1    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF3   f3    VSS   f2    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF4   f4    VSS   f3    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF5   f5    VSS   f4    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF6   f6    VSS   f5    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF7   f7    VSS   f6    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF8   f8    VSS   f7    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF9   f9    VSS   f8    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF10  f10   VSS   f9    VDD  sg13_lv_pmos  w=0.15u l=10u
XQF11  f11   VSS   f10   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF12  f12   VSS   f11   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF13  f13   VSS   f12   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF14  f14   VSS   f13   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF15  f15   VSS   f14   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF16  f16   VSS   f15   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF17  f17   VSS   f16   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF18  f18   VSS   f17   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF19  f19   VSS   f18   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF20  f20   VSS   f19   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF21  f21   VSS   f20   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF22  f22   VSS   f21   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF23  f23   VSS   f22   VDD  sg13_lv_pmos  w=0.15u l=10u
XQF24  VB    VSS   f23   VDD  sg13_lv_pmos  w=0.15u l=10u
* XMRS: at about the sink's density (w = 1 um units at ~12 nA, the sink's at ~11), so z is the
* sink's Vgs and tracks NB. XMRC: W/L = 1/4 at ~24 nA is ~4x the common-gate device's density, so
* VB - z exceeds the common-gate Vgs by ~n UT ln4: PDR = z + 40..65 mV.
XMRC   VB    VB    z     VSS  sg13_lv_nmos  w=1u    l=4u           ; 4x XCG's density
XMRSA  z     z     mrsm  VSS  sg13_lv_nmos  w=1u    l=8u   m=2     ; the sink's density
XMRSB  mrsm  z     VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=2     ; with A, one 16 um channel

*---- VB bypass ----------------------------------------------------------------
* PDR follows VB, and PDR's noise reaches node A through the photodiode's 2 pF (as sCpd v, like
* VMID's). Unbypassed, the stack left ~210 nV/rtHz on PDR at 40 kHz (tt); with 1.5 pF, ~150 nV.
* More C filters more but slows the start (VB is charged by the ~24 nA feeder): 5 pF took 200 us
* at ss.
XCVB   VB    VSS   cap_cmim w=32u l=32u                             ; 1.5 pF MIM
.ends hyad_pdr
