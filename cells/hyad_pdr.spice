*-------------------------------------------------------------------------------
* hyad_pdr.spice  photodiode-return conveyor
*-------------------------------------------------------------------------------
* Hyad architecture, sections 1 "HP", 2, 7.1 and 7.2; design review R1, R6, R8.
*
* Ports
*   PDR   the photodiode anode; the photocurrent Ipd flows into PDR
*   HP    high-impedance current output; it sources +Ipd (the conveyor passes -Ib unfolded, where
*         Ib = -Ipd is what the photodiode branch delivers into node A)
*   NB    gate line of the master's unit in gmF's DAC (w = 1 um, 8 + 8 um, 12.5 nA a unit)
*
* A biased NMOS sink at PDR draws Ic = 10 Iu to VSS; a common-gate NMOS (source PDR) carries
* Ic - Ipd out of an internal node X, which a PMOS source feeds with 11 Iu; the Iu + Ipd left over
* leaves X through a PMOS common gate (a folded cascode) into HP, where a sink of one unit takes
* the Iu back: HP = 11 Iu - (10 Iu - Ipd) - Iu = +Ipd, with no further mirror in the signal path.
*   - PDR tied to VSS (design notes 50, 57): the common gate can take no more than the 11 Iu that
*     feed X; X falls, the folded cascode cuts off and HP sinks its one unit. Before, its drain was
*     the HP pin and it took 23 to 105 uA from HP's load.
*   - X sits 0.21 to 0.26 V under VDD (the folded cascode's gate VC follows VDD), so HP keeps its
*     range up to VDD - 0.35 V; the common gate is cascoded by a device on its own VSS-referred gate
*     VBC, so X's supply ripple reaches neither PDR nor VB.
*   - sink, HP sink and reference sink: split-length units of three master units on NB, each
*     under a wide short shield; the reference replicates one unit of the main branch.
*   - common-gate bias VB: a replica diode stack, a diode at the sink's density (its Vgs tracks
*     NB) under a diode at ~4x the common-gate device's density, so PDR sits ~n UT ln4 above the
*     sink's Vgs: the sink stays saturated and the photodiode reverse biased at every corner.
*   - the stack's feeder (architecture 7.1): a strong-inversion PMOS copy (gm/ID ~4) of two master
*     units, its gate held at a fixed Vsg from VDD by a strong-inversion diode with 1.9 pF across
*     it, which low-passes the bias line's noise and ripple (corner ~8 kHz). VB then follows
*     neither VDD nor IBIAS's ripple in band, and the NB-mirrored feeder's 440 nV/rtHz at PDR
*     (design notes 18) does not return.
* Start-up: every branch is fed from NB through a mirror to VDD, and no bias is taken from a node
* that it feeds, so no zero-current state exists (design notes 17).
* Channel length (review S5): every device is at most 10 um long; longer channels are series
* instances on one gate.
* Supply: 11 Iu + reference Iu + VB feeder and its diode (2 x 25 nA) + VC and VBC (2 x 12.5 nA)
* = about 0.49 uA at tt (review R6's budget 0.4 uA; design notes 57).
*
.subckt hyad_pdr VDD VSS PDR HP NB VMID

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
* Deep weak inversion, so its source conductance is close to I/UT: Rin ~ UT/(Ic - Ipd), highest
* hot (review R6: at most 140 kohm). XCGT holds XCG's drain at VBC - Vgs, off the rippling X.
XCG    X     VB    PDR   VSS  sg13_lv_nmos  w=24u   l=2u   ng=6    ; the common gate

*---- PMOS source into X: 11 split-length units on GP, one sink unit's current each
* Bottom w 2 l 8 um (W/L 1/4, weak-moderate inversion) sets the current; top w 2 l 1 um (8x its
* W/L) shields it. X is a 240 kohm node (the folded cascode's 1/gm), so the units' output
* conductance steals signal: single w 2 l 8 um units at 0.18 V lost 1.2% of HP at tt. The top's
* gate-drain capacitance couples X into GP, whose 12 units then move together: w 4 l 2 um tops
* cost 1.2% more of HP at 200 kHz (design notes 57). 18 um2 of gate a unit: the kit's PMOS gate
* current flows into GP and starves the reference (design notes 15).
XPA1   pa1   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u           ; sets the current
XPB1   X     GP    pa1   VDD  sg13_lv_pmos  w=2u    l=1u           ; split-length shield
XPA2   pa2   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB2   X     GP    pa2   VDD  sg13_lv_pmos  w=2u    l=1u
XPA3   pa3   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB3   X     GP    pa3   VDD  sg13_lv_pmos  w=2u    l=1u
XPA4   pa4   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB4   X     GP    pa4   VDD  sg13_lv_pmos  w=2u    l=1u
XPA5   pa5   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB5   X     GP    pa5   VDD  sg13_lv_pmos  w=2u    l=1u
XPA6   pa6   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB6   X     GP    pa6   VDD  sg13_lv_pmos  w=2u    l=1u
XPA7   pa7   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB7   X     GP    pa7   VDD  sg13_lv_pmos  w=2u    l=1u
XPA8   pa8   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB8   X     GP    pa8   VDD  sg13_lv_pmos  w=2u    l=1u
XPA9   pa9   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB9   X     GP    pa9   VDD  sg13_lv_pmos  w=2u    l=1u
XPA10  pa10  GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB10  X     GP    pa10  VDD  sg13_lv_pmos  w=2u    l=1u
XPA11  pa11  GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u
XPB11  X     GP    pa11  VDD  sg13_lv_pmos  w=2u    l=1u

*---- folded cascode X -> HP, and HP's sink of one unit ------------------------
* XHC carries Iu + Ipd (35 to 125 nA): at the ambient, twice XPRB's current on twice its width,
* so X sits at pr's level. The HP sink is a reference column (XHSC at XNRC's density on VB), so
* its unit sees the main sink's Vds: HP at 0.55 V would move an unshielded unit by 1.6%.
XHC    HP    VC    X     VDD  sg13_lv_pmos  w=8u    l=2u           ; deep weak inversion
XHSC   HP    VB    hc    VSS  sg13_lv_nmos  w=3u    l=2u           ; as XNRC: hc at PDR's level
XHSB   hc    NB    hs    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4    ; one sink unit
XHSM   hs    NB    hsa   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XHSA   hsa   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3

*---- reference branch: one unit of the main branch ----------------------------
* A low-voltage cascode mirror: XPRB on VC holds pr at X's level, 0.21 to 0.26 V under VDD. XNRT
* and XNRC replicate XCGT and XCG at their density at the 30 nA ambient point, 15% wide, which
* puts xr at PDR's level with GP's gate current (HP's DC -0.2 to -0.7 nA at the block, against
* -0.3 to -1.3 nA at the exact density).
XPRA   pra   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u           ; one PMOS unit
XPRT   pr    GP    pra   VDD  sg13_lv_pmos  w=2u    l=1u
XPRB   GP    VC    pr    VDD  sg13_lv_pmos  w=4u    l=2u
XNRC   GP    VB    xr    VSS  sg13_lv_nmos  w=3u    l=2u
XNRB   xr    NB    xs    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4    ; one sink unit
XNRM   xs    NB    xsa   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XNRA   xsa   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3

*---- VC: the folded cascode's gate, 0.21 to 0.26 V more Vsg than XPRB's ---------
* A narrow diode far denser than XPRB (W/L 1/180, 12.5 nA: moderate inversion).
XCD1   cd1   VC    VDD   VDD  sg13_lv_pmos  w=0.5u  l=10u          ; nine in series: W/L 1/180
XCD2   cd2   VC    cd1   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD3   cd3   VC    cd2   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD4   cd4   VC    cd3   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD5   cd5   VC    cd4   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD6   cd6   VC    cd5   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD7   cd7   VC    cd6   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD8   cd8   VC    cd7   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCD9   VC    VC    cd8   VDD  sg13_lv_pmos  w=0.5u  l=10u
XCNA   VC    NB    cna   VSS  sg13_lv_nmos  w=1u    l=8u           ; one master unit
XCNB   cna   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u

*---- VB feeder: strong-inversion copy with a low-passed gate --------------------
* XFD (W/L 1/400, Vsg ~0.78 V at 25 nA, gm/ID ~4) takes two master units; XCF across it holds G at
* a fixed Vsg from VDD and, with the diode's ~0.1 uS, low-passes the NB units' noise and IBIAS's
* ripple (~8 kHz). XFO, the same stack, feeds VB: its current noise is ~7x below a weak-inversion
* copy's in power, and it needs 0.35 V of Vsd (1.08 V, ss, 0 C: VB 0.52 V).
XFD1   fd1   G     VDD   VDD  sg13_lv_pmos  w=0.15u l=10u          ; six in series: W/L 1/400
XFD2   fd2   G     fd1   VDD  sg13_lv_pmos  w=0.15u l=10u
XFD3   fd3   G     fd2   VDD  sg13_lv_pmos  w=0.15u l=10u
XFD4   fd4   G     fd3   VDD  sg13_lv_pmos  w=0.15u l=10u
XFD5   fd5   G     fd4   VDD  sg13_lv_pmos  w=0.15u l=10u
XFD6   G     G     fd5   VDD  sg13_lv_pmos  w=0.15u l=10u
XFNA1  G     NB    fn1   VSS  sg13_lv_nmos  w=1u    l=8u           ; two master units, 25 nA
XFNB1  fn1   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XFNA2  G     NB    fn2   VSS  sg13_lv_nmos  w=1u    l=8u
XFNB2  fn2   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XKG    VSS   VB    G     VDD  sg13_lv_pmos  w=0.3u  l=4u           ; start-up kick: on while VB is low
XCF    G     VDD   cap_cmim w=36u l=36u                             ; 1.9 pF MIM, plate G on top
XFO1   fo1   G     VDD   VDD  sg13_lv_pmos  w=0.15u l=10u          ; the feeder: XFD's copy
XFO2   fo2   G     fo1   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO3   fo3   G     fo2   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO4   fo4   G     fo3   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO5   fo5   G     fo4   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO6   VB    G     fo5   VDD  sg13_lv_pmos  w=0.15u l=10u

*---- VB replica stack, ~25 nA --------------------------------------------------
* XMRS: at the sink's density (w = 1 um units at ~12.5 nA, as the master's), so z is the sink's
* Vgs and tracks NB. XMRC: W/L = 1/6 at ~25 nA is ~6x the common-gate device's density, so
* VB - z exceeds the common-gate Vgs by ~n UT ln6: PDR = z + 40..65 mV. (1/4 before the cascode:
* at the cascode's ~0.15 V of Vds, XCG's Vgs is ~8 mV higher at ff, 70 C.)
XMRC   VB    VB    z     VSS  sg13_lv_nmos  w=1u    l=4u           ; 4x XCG's density
XMRSA  z     z     mrsm  VSS  sg13_lv_nmos  w=1u    l=8u   m=2     ; the sink's density
XMRSB  mrsm  z     VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=2     ; with A, one 16 um channel

*---- VB bypass ----------------------------------------------------------------
* PDR follows VB, and PDR's noise reaches node A through the photodiode's 2 pF (as sCpd v, like
* VMID's). Unbypassed, the stack left ~210 nV/rtHz on PDR at 40 kHz (tt); with 1.5 pF, ~150 nV.
XCVB   VB    VMID  cap_cmim w=73u l=73u                             ; 8.0 pF MIM

*---- VBC: the cascode's gate, two diodes over VSS ------------------------------
* Half the feeder's copy (12 units, 12.5 nA) into two narrow diodes: VBC ~ VB + 0.12 to 0.17 V
* over the corners, so XCG keeps ~0.17 V of Vds. Only a cascode's gate: its noise and precision
* barely reach PDR.
.ends hyad_pdr
