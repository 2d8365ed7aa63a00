*-------------------------------------------------------------------------------
* hyad_pdr.spice  photodiode-return conveyor
*-------------------------------------------------------------------------------
* Hyad architecture, sections 1 "HP", 2, 7.1 and 7.2; design review R1, R6, R8.
*
* A biased NMOS sink at PDR draws Ic = 10 Iu to VSS (Iu is one sink unit, three master units); a
* common-gate NMOS with its source on PDR carries Ic - Ipd out of an internal node X, which a PMOS
* source feeds with 11 Iu; the Iu + Ipd left over leaves X through a PMOS common gate (a folded
* cascode) into HP, where a sink of one unit takes the Iu back: HP = 11 Iu - (10 Iu - Ipd) - Iu =
* +Ipd, the conveyor's -Ib unfolded (R1), with no further mirror in the signal path.
*   - PDR tied to VSS (architecture 7.2): the common gate can take no more than the 11 Iu that feed
*     X; X falls, the folded cascode cuts off and HP sinks its one unit. When the common gate's
*     drain was the HP pin, it took 23 to 105 uA from HP's load (design notes 50 and 70).
*   - X sits under VDD by the folded cascode's gate VC less its Vsg, and VC follows VDD: HP holds
*     its current within 0.2% of the photocurrent from 0.3 V to VDD - 0.28 V (hp_comp_pct below).
*   - sink, HP sink and reference sink: split-length units of three master units on NB, each
*     under a wide short shield; the reference branch replicates one unit of the main branch.
*   - common-gate bias VB: a replica diode stack, a diode at the sink's density (its Vgs tracks
*     NB) under a diode at ~4x the common-gate device's density, so PDR sits ~n UT ln4 above the
*     sink's Vgs: the sink stays saturated and the photodiode reverse biased at every corner.
*   - VB's feeder (architecture 7.1): a strong-inversion PMOS copy of two master units, its gate
*     on a strong-inversion diode from VDD, so its Vsg and current follow neither VDD nor IBIAS's
*     ripple (NB is filtered in the DAC). At low gm/ID its own current noise is well below that of
*     the weak-inversion feeder mirrored from NB that left 440 nV/rtHz on PDR (design notes 18); a
*     feeder with its gate on VSS followed VDD (design notes 72).
*   - VB's bypass returns to VMID, not VSS (design notes 73): in band VB follows VMID and PDR
*     follows VB by ~1/n (body effect), so the photodiode's 2 pF, between IN (which follows VMID
*     in band) and PDR, carries less of VMID's ripple and noise into node A as sCpd (vMID - vPDR).
* Start-up: every branch is fed from NB through a mirror to VDD, and no bias is taken from a node
* that it feeds, so no zero-current state exists (design notes 17). No bias node is held by a
* capacitor to VDD through the supply ramp (design notes 71).
* Channel length (review S5): every device is at most 10 um long; longer channels are series
* instances on one gate.
* Supply: 11 Iu into X, the reference's Iu, VB's feeder and its diode (2 x 25 nA) and VC (12.5 nA):
* 0.48 uA at tt (0.47 to 0.50 over the corners, ipdr_ua below) against review R6's 0.4 uA (design
* notes 74).
* Misuse (review R8): PDR tied to VSS gives 5.31 / 4.08 / 7.02 uW in all, supply and HP pin
* together, with HP sinking 65 / 63 / 70 nA (its unit, and the core's HP legs' share of the
* ambient) at tt / ss / ff: `signoff sim signoff/hyad.toml pdr_gnd --corner C` at commit 16c274f
* (design notes 70). PDR open was not rerun on this sizing.
*
* Figures from benches/pdr_rin.sp (Ipd = 90 nA DC, 2 pF photodiode, HP held at 0.55 V; .noise
* estimate), `signoff sim signoff/hyad.toml pdr_rin --corner C` at commit 16c274f (the last row
* with `--corner ss --at temp=70 --at vdd=1.08`):
*   corner          pdr_v  ipdr_ua  rin_kohm(200k/1k)  hp_gain_200k  hp_comp_pct  hp_dc_na  vn_pdr_nv
*   tt              0.248  0.479    112 / 113          0.927         0.05         -0.54     88
*   ss              0.297  0.468    105 / 106          0.934         0.04         -0.35     82
*   ff              0.190  0.497    121 / 122          0.913         0.18         -1.05     96
*   ss 1.08 V 70 C  0.252  0.477    127 / 128          0.915         0.10         -0.32     92
*   rin at Ipd = 90 nA; hp_dc_na at the 30 nA ambient point; vn_pdr_nv at 43.5 kHz with VMID's
*   port held (the bench ties it to the photodiode's 0.55 V cathode).
* Levels in the comments below: the same deck's operating point at the 30 nA ambient, on a scratch
* copy at 16c274f; trial figures: design notes 75 (hand runs of that deck, one change each).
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
* hot (review R6: at most 140 kohm). Its drain is X, not HP: grounded, PDR can draw no more than
* X's 11 Iu. Not cascoded: a cascode's VSS-referred gate came up late in the supply ramp and left
* the conveyor floating (design notes 71).
XCG    X     VB    PDR   VSS  sg13_lv_nmos  w=24u   l=2u   ng=6    ; W/L 12, ~25 nA a square

*---- PMOS source into X: 11 split-length units on GP, one sink unit's current each
* Bottom w 2 l 8 um (W/L 1/4, weak-moderate inversion) sets the current; top w 2 l 1 um (8x its
* W/L) shields it, so each unit sees the reference's Vds, not X's: unshielded, HP's DC read
* +58 nA. X is a high-impedance node (n UT / (Iu + Ipd) of the folded cascode), and a top's
* gate-drain capacitance couples X into GP, whose 12 units then move together: w 4 l 2 um tops
* cost 1.2% of HP at 200 kHz (design notes 75). 18 um2 of gate a unit: the kit's PMOS gate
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
* XHC carries Iu + Ipd (35 to 125 nA): at the ambient, about twice XPRB's current on twice its
* width, so X sits at pr's level and the PMOS units see the reference's Vds. The HP sink is a
* reference column (XHSC at XNRC's density on VB), so its unit sees the main sink's Vds, not HP's:
* unshielded, HP's compliance error read 0.44% at tt, not 0.05% (design notes 75).
XHC    HP    VC    X     VDD  sg13_lv_pmos  w=8u    l=2u           ; deep weak inversion
XHSC   HP    VB    hc    VSS  sg13_lv_nmos  w=3u    l=2u           ; as XNRC: hc at PDR's level
XHSB   hc    NB    hs    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4    ; one sink unit
XHSM   hs    NB    hsa   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XHSA   hsa   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3

*---- reference branch: one unit of the main branch ----------------------------
* A low-voltage cascode mirror: XPRB on VC holds pr at X's level (0.23 / 0.22 / 0.24 V under
* VDD, X 0.23 / 0.22 / 0.25 V at tt / ss / ff). XNRC replicates XCG at its density at the 30 nA
* ambient point, 15% wide for GP's gate current (HP's DC -0.54 nA at tt against -0.66 at the
* exact density), so xr sits at PDR's level and the reference sink sees the main sink's Vds.
XPRA   pra   GP    VDD   VDD  sg13_lv_pmos  w=2u    l=8u           ; one PMOS unit
XPRT   pr    GP    pra   VDD  sg13_lv_pmos  w=2u    l=1u
XPRB   GP    VC    pr    VDD  sg13_lv_pmos  w=4u    l=2u
XNRC   GP    VB    xr    VSS  sg13_lv_nmos  w=3u    l=2u
XNRB   xr    NB    xs    VSS  sg13_lv_nmos  w=12u   l=4u   ng=4    ; one sink unit
XNRM   xs    NB    xsa   VSS  sg13_lv_nmos  w=1u    l=8u   m=3
XNRA   xsa   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=3

*---- VC: the folded cascode's gate -------------------------------------------
* A narrow diode far denser than XPRB (W/L 1/180 at 12.5 nA: moderate inversion), so VC sits
* below pr by more than XPRB's Vsg and XPRT and XPB keep their Vsd (VC 0.56 / 0.61 / 0.49 V
* under VDD).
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

*---- VB feeder: strong-inversion copy of two master units ---------------------
* XFD (W/L 1/400: strong inversion at 25 nA, Vsg 0.78 / 0.83 / 0.73 V at tt / ss / ff) takes two
* master units; XFO, the same stack on the same gate, feeds VB (Vsd 0.56 V at ss). The NB units'
* noise and ripple that it copies are filtered at VB by XCVB (below), not at G (design notes 71).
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
XFO1   fo1   G     VDD   VDD  sg13_lv_pmos  w=0.15u l=10u          ; the feeder: XFD's copy
XFO2   fo2   G     fo1   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO3   fo3   G     fo2   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO4   fo4   G     fo3   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO5   fo5   G     fo4   VDD  sg13_lv_pmos  w=0.15u l=10u
XFO6   VB    G     fo5   VDD  sg13_lv_pmos  w=0.15u l=10u

*---- VB replica stack, ~25 nA --------------------------------------------------
* XMRS: at the sink's density (w = 1 um units at ~12.5 nA, as the master's), so z is the sink's
* Vgs and tracks NB. XMRC: W/L = 1/4 at ~25 nA is ~4x the common-gate device's density, so
* VB - z exceeds the common-gate Vgs by ~n UT ln4: PDR = z + 52 / 44 / 62 mV (tt / ss / ff).
XMRC   VB    VB    z     VSS  sg13_lv_nmos  w=1u    l=4u           ; 4x XCG's density
XMRSA  z     z     mrsm  VSS  sg13_lv_nmos  w=1u    l=8u   m=2     ; the sink's density
XMRSB  mrsm  z     VSS   VSS  sg13_lv_nmos  w=1u    l=8u   m=2     ; with A, one 16 um channel

*---- VB bypass, returned to VMID ---------------------------------------------
* PDR follows VB, and the photodiode's 2 pF carries sCpd (vMID - vPDR) into node A. Returned to
* VMID, the bypass makes VB follow VMID in band, and the stack's and feeder's noise is filtered
* as it was on VSS. The stack's ~3 Mohm against 8 pF puts the corner near 7 kHz: at 32 kHz VB
* follows VMID at 0.96 and PDR at 0.87 at tt, the body effect (design notes 73).
XCVB   VB    VMID  cap_cmim w=73u l=73u                             ; 8.0 pF MIM, plate VB on top

.ends hyad_pdr
