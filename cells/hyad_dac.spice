*-------------------------------------------------------------------------------
* hyad_dac.spice  4-bit mirror DAC with Q-trim ratio legs
*-------------------------------------------------------------------------------
* Hyad architecture, section 2. Used twice: for gmF (nu = 1, QDIR = VSS) and for gmS (nu = 2,
* QDIR = VDD).
*
* Parameter nu: multiplicity (m) of the code units and of everything after them (gmS runs at twice
* gmF's bias, architecture section 1, "The ambient (R2)"); the ratio stage does not scale.
*
* Current law: I(PL) = Ir x units, Ir = one ratio unit (a copy of one master unit, 12.5 nA), with
*   QDIR = VDD: units = 9 + QT       -> 9, 10, 11, 12 for QT = 00, 01, 10, 11
*   QDIR = VSS: units = 8 + (3 - QT) -> 11, 10, 9, 8
* Each code unit copies I(PL)/11, so each tail carries nu x Ir x (units/11) x (3 + code), and
* Q = sqrt(gmS/gmF) moves 0.90, 1.00, 1.11, 1.22 with f0 within 2% (R9).
* Every branch after PL is 1:1 with the tail it feeds (R4): TN's diode is a copy of the core's NMOS
* tail, TP's diode a copy of its PMOS tail.
*
* Channel length (review S5): the kit states its models to L = 10 um, so every 16 um channel is two
* 8 um instances in series on one gate (names ending A and B: A on the drain side), as the core's
* tails; the B lines below carry no comment of their own. A stacked reference feeds only copies
* of its own stack, so every ratio stays a count of units.
.subckt hyad_dac VDD VSS IREF F3 F2 F1 F0 QT1 QT0 QDIR VMID TN TP CN CP NB params: nu=1

*---- master: 50 nA of the 100 nA IBIAS (the other half in the twin DAC) -------
* Four unit devices (the ratio units' own size: no narrow-width error, design notes 3 and 8) under
* a diode-connected replica of the ratio units' cascodes: IREF is then the cascodes' gate, and
* every ratio unit sits at the master's Vds.
* (drawn as four separate stacks, each with its own midpoint: LVS multiplies only by m)
XMREF1A NBM   NBM   mref1m VSS  sg13_lv_nmos  w=1u    l=8u           ; 12.5 nA a unit, gm/ID 27: weak inversion; 16 um for matching
XMREF1B mref1m NBM   VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XMREF2A NBM   NBM   mref2m VSS  sg13_lv_nmos  w=1u    l=8u
XMREF2B mref2m NBM   VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XMREF3A NBM   NBM   mref3m VSS  sg13_lv_nmos  w=1u    l=8u
XMREF3B mref3m NBM   VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XMREF4A NBM   NBM   mref4m VSS  sg13_lv_nmos  w=1u    l=8u
XMREF4B mref4m NBM   VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XMREFC  IREF  IREF  NBM    VSS  sg13_lv_nmos  w=1u    l=1u   m=4     ; replica of the unit cascodes

*---- filter between the master's gate NBM and the copies' line NB (review T1) -
* The IBIAS pin carries the bias source's own ripple (a source's 1 pF from VDD: 2% of IBIAS for
* 10 mV at 32 kHz), and every tail, code unit and the conveyor's sink would copy it. NB is NBM
* through R = five series replicas of one master cascode unit (gate IREF, source at NBM's level,
* Vds ~ 0: each conducts I_unit/UT, so R = 5 UT/12.5 nA ~ 10 Mohm, tracking the master's own
* 1/gm over corners), on a 2 pF MIM and the copies' own gates: 12.6x down on gmF's line, 7.5x on
* gmS's at 32 kHz (design notes 58). No DC flows but the copies' gate leakage (90 pA at ff 70 C
* with the conveyor's sink, 0.9 mV: 2.4% less current there).
XFR1   NBM   IREF  fr1   VSS  sg13_lv_nmos  w=1u    l=1u           ; one master cascode unit
XFR2   fr1   IREF  fr2   VSS  sg13_lv_nmos  w=1u    l=1u
XFR3   fr2   IREF  fr3   VSS  sg13_lv_nmos  w=1u    l=1u
XFR4   fr3   IREF  fr4   VSS  sg13_lv_nmos  w=1u    l=1u
XFR5   fr4   IREF  NB    VSS  sg13_lv_nmos  w=1u    l=1u
XFC    NB    VSS   cap_cmim  w=36.5u  l=36.5u                       ; 2 pF MIM: no gate leakage into R
* Start-up kick: R passes at most one unit's 12.5 nA, so NB alone would take ~100 us to come up.
* K rides up with the supply ramp on a 1 pF MIM from VDD and holds XFK on, tying NB to NBM, until
* one master unit has discharged it (~40 us after the master is up): the pin's ramp overshoot is
* then over and NB is left at NBM's settled level. K ends at VSS. No zero-current state: R always
* conducts, so a supply that rises too slowly to lift K only starts slower.
XFK    NB    K     NBM   VSS  sg13_lv_nmos  w=0.3u  l=0.5u         ; the kick switch
XFKC   K     VDD   cap_cmim  w=25.8u  l=25.8u                       ; 1 pF: the timer's capacitor
XFKNA  K     NBM   kn    VSS  sg13_lv_nmos  w=1u    l=8u           ; one master unit, 12.5 nA: ~40 us for 0.5 V
XFKNB  kn    NBM   VSS   VSS  sg13_lv_nmos  w=1u    l=8u

*---- ratio stage: NMOS units of one master unit each, cascoded, into PL -------
* Each unit is its own instance (independent mismatch) with the same series switch as the
* switched ones, so that all unit drains sit at one voltage. Switches: an off NMOS switch has
* Vgs = 0 (w/l = 2 leaked 12 nA into PL at ff, 70 C), and a gate at VDD leaks ~1.3 nA per um2 at
* ff, so both w/l and w.l are small: NMOS w 0.15, l 1 um; PMOS w 0.3, l 1 um.
* eight base units XU0..XU7, each one master unit under its cascode (the unit at the master's
* Vds), and their always-on switches XS0..XS7 (the switched units' drop)
XU0A   u0s   NB    u0m   VSS  sg13_lv_nmos  w=1u    l=8u           ; one master unit
XU0B   u0m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU0C   u0    IREF  u0s   VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XU1A   u1s   NB    u1m   VSS  sg13_lv_nmos  w=1u    l=8u
XU1B   u1m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU1C   u1    IREF  u1s   VSS  sg13_lv_nmos  w=1u    l=1u
XU2A   u2s   NB    u2m   VSS  sg13_lv_nmos  w=1u    l=8u
XU2B   u2m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU2C   u2    IREF  u2s   VSS  sg13_lv_nmos  w=1u    l=1u
XU3A   u3s   NB    u3m   VSS  sg13_lv_nmos  w=1u    l=8u
XU3B   u3m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU3C   u3    IREF  u3s   VSS  sg13_lv_nmos  w=1u    l=1u
XU4A   u4s   NB    u4m   VSS  sg13_lv_nmos  w=1u    l=8u
XU4B   u4m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU4C   u4    IREF  u4s   VSS  sg13_lv_nmos  w=1u    l=1u
XU5A   u5s   NB    u5m   VSS  sg13_lv_nmos  w=1u    l=8u
XU5B   u5m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU5C   u5    IREF  u5s   VSS  sg13_lv_nmos  w=1u    l=1u
XU6A   u6s   NB    u6m   VSS  sg13_lv_nmos  w=1u    l=8u
XU6B   u6m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU6C   u6    IREF  u6s   VSS  sg13_lv_nmos  w=1u    l=1u
XU7A   u7s   NB    u7m   VSS  sg13_lv_nmos  w=1u    l=8u
XU7B   u7m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU7C   u7    IREF  u7s   VSS  sg13_lv_nmos  w=1u    l=1u
XS0    PL    VDD   u0    VSS  sg13_lv_nmos  w=0.15u l=1u           ; always on
XS1    PL    VDD   u1    VSS  sg13_lv_nmos  w=0.15u l=1u
XS2    PL    VDD   u2    VSS  sg13_lv_nmos  w=0.15u l=1u
XS3    PL    VDD   u3    VSS  sg13_lv_nmos  w=0.15u l=1u
XS4    PL    VDD   u4    VSS  sg13_lv_nmos  w=0.15u l=1u
XS5    PL    VDD   u5    VSS  sg13_lv_nmos  w=0.15u l=1u
XS6    PL    VDD   u6    VSS  sg13_lv_nmos  w=0.15u l=1u
XS7    PL    VDD   u7    VSS  sg13_lv_nmos  w=0.15u l=1u
* ninth base unit, on only for QDIR = VDD (9 + QT); for QDIR = VSS the base is 8
XU8A   u8s   NB    u8m   VSS  sg13_lv_nmos  w=1u    l=8u           ; direction unit
XU8B   u8m   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XU8C   u8    IREF  u8s   VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XS8    PL    QDIR  u8    VSS  sg13_lv_nmos  w=0.15u l=1u           ; on when QDIR is high
* raise legs (QDIR = VDD): on when QTk is high; NMOS switch on QTk in series with one on QDIR
XUR0A  ur0s  NB    ur0m  VSS  sg13_lv_nmos  w=1u    l=8u           ; QT0 raise, weight 1
XUR0B  ur0m  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XUR0C  ur0   IREF  ur0s  VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XSR0A  r0    QT0   ur0   VSS  sg13_lv_nmos  w=0.15u l=1u           ; QT0 high
XSR0B  PL    QDIR  r0    VSS  sg13_lv_nmos  w=0.15u l=1u           ; and QDIR high
XUR1A  ur1s  NB    ur1m  VSS  sg13_lv_nmos  w=1u    l=8u           ; QT1 raise, weight 2 (unit a)
XUR1B  ur1m  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XUR1C  ur1   IREF  ur1s  VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XUR2A  ur2s  NB    ur2m  VSS  sg13_lv_nmos  w=1u    l=8u           ; QT1 raise, weight 2 (unit b)
XUR2B  ur2m  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XUR2C  ur2   IREF  ur2s  VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XSR1A  r1    QT1   ur1   VSS  sg13_lv_nmos  w=0.15u l=1u           ; QT1 high
XSR2A  r1    QT1   ur2   VSS  sg13_lv_nmos  w=0.15u l=1u           ; QT1 high
XSR1B  PL    QDIR  r1    VSS  sg13_lv_nmos  w=0.15u l=1u           ; and QDIR high (two units)
* lower legs (QDIR = VSS): on when QTk is low; PMOS switch on QTk in series with one on QDIR.
* They sit next to PL (about VDD - 0.4 V), so a grounded gate turns them fully on.
XUL0A  ul0s  NB    ul0m  VSS  sg13_lv_nmos  w=1u    l=8u           ; QT0 lower, weight 1
XUL0B  ul0m  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XUL0C  ul0   IREF  ul0s  VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XSL0A  l0    QT0   ul0   VDD  sg13_lv_pmos  w=0.3u  l=1u           ; QT0 low
XSL0B  PL    QDIR  l0    VDD  sg13_lv_pmos  w=0.3u  l=1u           ; and QDIR low
XUL1A  ul1s  NB    ul1m  VSS  sg13_lv_nmos  w=1u    l=8u           ; QT1 lower, weight 2 (unit a)
XUL1B  ul1m  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XUL1C  ul1   IREF  ul1s  VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XUL2A  ul2s  NB    ul2m  VSS  sg13_lv_nmos  w=1u    l=8u           ; QT1 lower, weight 2 (unit b)
XUL2B  ul2m  NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XUL2C  ul2   IREF  ul2s  VSS  sg13_lv_nmos  w=1u    l=1u           ; cascode
XSL1A  l1    QT1   ul1   VDD  sg13_lv_pmos  w=0.3u  l=1u           ; QT1 low
XSL2A  l1    QT1   ul2   VDD  sg13_lv_pmos  w=0.3u  l=1u           ; QT1 low
XSL1B  PL    QDIR  l1    VDD  sg13_lv_pmos  w=0.3u  l=1u           ; and QDIR low (two units)

*---- PL: PMOS diode summing the ratio stage, 126 nA at nominal (tt) -----------
* eleven code-unit devices, each code unit copies I(PL)/11; drawn as eleven separate stacks,
* each with its own midpoint (LVS multiplies only by m)
XPL1A  PL    PL    pl1m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL1B  pl1m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL2A  PL    PL    pl2m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL2B  pl2m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL3A  PL    PL    pl3m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL3B  pl3m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL4A  PL    PL    pl4m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL4B  pl4m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL5A  PL    PL    pl5m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL5B  pl5m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL6A  PL    PL    pl6m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL6B  pl6m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL7A  PL    PL    pl7m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL7B  pl7m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL8A  PL    PL    pl8m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL8B  pl8m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL9A  PL    PL    pl9m  VDD  sg13_lv_pmos  w=1u    l=8u
XPL9B  pl9m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL10A PL    PL    pl10m VDD  sg13_lv_pmos  w=1u    l=8u
XPL10B pl10m PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XPL11A PL    PL    pl11m VDD  sg13_lv_pmos  w=1u    l=8u
XPL11B pl11m PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
* (a single w = 12 um diode gave units 22% high: narrow-width effect, design notes 4)

*---- code units: PMOS copies of PL/11, nu x 11.5 nA each at nominal, tt -------
* Iu centres f0 between the tuning limits, the lowest f0 at ff 0 C and the highest at ss 70 C.
* Each unit has a PMOS cascode (gate VKC) so that its Vsd equals PL's: uncascoded, the units ran
* 23% over PL and moved with TN's voltage, which compressed the code range (design notes 5).
XKRA   KR    KR    krm   VDD  sg13_lv_pmos  w=1u    l=8u           ; VKC replica: at a unit's density its Vsg is PL's
XKRB   krm   KR    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XKC    VKC   VKC   KR    VDD  sg13_lv_pmos  w=1u    l=1u           ; replica of the unit cascodes
XKSA   VKC   NB    ksm   VSS  sg13_lv_nmos  w=1u    l=8u           ; one master unit (12.5 nA) feeds the replica branch
XKSB   ksm   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
* K = 3 always-on units and 1, 2, 4, 8 switched ones (range 18/3 = 6, S3; K = 4 gave 4.75); each
* unit a separate instance (matching), 16 um2 of gate for sigma(I) ~ 1.2%.
* Switches: NMOS in the unit's drain, gate on the code pin; the summing node is TN, near 0.3 V,
* so a high gate (VDD) leaves 0.7 V or more of drive even at 1.08 V. Off, the unit side rises to
* VDD and Vgs = -0.3 V; the gate area is small (w 0.5, l 0.13 um) against gate leakage at ff.
* each unit: A and B the 16 um copy of PL/11, C its cascode on VKC (the unit at PL's Vsd), then
* its switch into TN (at nu = 2, hyad_dac2's layout joins a unit's two stacks at both midpoints,
* as m = 2 has it)
* K: three always-on units, their switches on VDD (the switched units' drop)
XK0A   k0    PL    k0m   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XK0B   k0m   PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XK0C   k0c   VKC   k0    VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XK1A   k1    PL    k1m   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XK1B   k1m   PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XK1C   k1c   VKC   k1    VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XK2A   k2    PL    k2m   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XK2B   k2m   PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XK2C   k2c   VKC   k2    VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XSK0   TN    VDD   k0c   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSK1   TN    VDD   k1c   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSK2   TN    VDD   k2c   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
* F0: weight 1, 1 unit, switches on F0
XC00A  c00   PL    c00m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC00B  c00m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC00C  c00c  VKC   c00   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XSC00  TN    F0    c00c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
* F1: weight 2, 2 units, switches on F1
XC10A  c10   PL    c10m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC10B  c10m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC10C  c10c  VKC   c10   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC11A  c11   PL    c11m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC11B  c11m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC11C  c11c  VKC   c11   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XSC10  TN    F1    c10c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC11  TN    F1    c11c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
* F2: weight 4, 4 units, switches on F2
XC20A  c20   PL    c20m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC20B  c20m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC20C  c20c  VKC   c20   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC21A  c21   PL    c21m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC21B  c21m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC21C  c21c  VKC   c21   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC22A  c22   PL    c22m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC22B  c22m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC22C  c22c  VKC   c22   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC23A  c23   PL    c23m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC23B  c23m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC23C  c23c  VKC   c23   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XSC20  TN    F2    c20c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC21  TN    F2    c21c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC22  TN    F2    c22c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC23  TN    F2    c23c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
* F3: weight 8, 8 units, switches on F3
XC30A  c30   PL    c30m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC30B  c30m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC30C  c30c  VKC   c30   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC31A  c31   PL    c31m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC31B  c31m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC31C  c31c  VKC   c31   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC32A  c32   PL    c32m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC32B  c32m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC32C  c32c  VKC   c32   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC33A  c33   PL    c33m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC33B  c33m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC33C  c33c  VKC   c33   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC34A  c34   PL    c34m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC34B  c34m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC34C  c34c  VKC   c34   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC35A  c35   PL    c35m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC35B  c35m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC35C  c35c  VKC   c35   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC36A  c36   PL    c36m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC36B  c36m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC36C  c36c  VKC   c36   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XC37A  c37   PL    c37m  VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC37B  c37m  PL    VDD   VDD  sg13_lv_pmos  w=1u    l=8u   m={nu}
XC37C  c37c  VKC   c37   VDD  sg13_lv_pmos  w=1u    l=1u   m={nu}
XSC30  TN    F3    c30c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC31  TN    F3    c31c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC32  TN    F3    c32c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC33  TN    F3    c33c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC34  TN    F3    c34c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC35  TN    F3    c35c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC36  TN    F3    c36c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSC37  TN    F3    c37c  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*---- tail reference TN and its PMOS twin TP (R4: one node, 1:1) ---------------
XTNA   TN    TN    tnm   VSS  sg13_lv_nmos  w=1.2u  l=8u   m={nu}  ; copy of the core's NMOS tail: 130 nA per nu, mid code, gm/ID 15
XTNB   tnm   TN    VSS   VSS  sg13_lv_nmos  w=1.2u  l=8u   m={nu}
XTNPA  TPX   TN    tnpm  VSS  sg13_lv_nmos  w=1.2u  l=8u   m={nu}  ; second copy of TN: its current feeds TP's diode
XTNPB  tnpm  TN    VSS   VSS  sg13_lv_nmos  w=1.2u  l=8u   m={nu}
* Replica of the core's NMOS input pair, gate on VMID (S4): two pair devices at IB/4 each hold
* TPX at VMID - Vgs(pair), the core's NMOS tail source SN, at every corner and code. XTNPA/B and
* the core tail then see the same Vds, so the PMOS tail (a copy of TP) carries the NMOS tail's
* current; the NMOS's ~30%/V output conductance no longer enters the balance.
XRPA   TP    VMID  TPX   VSS  sg13_lv_nmos  w=8u    l=2u   m={nu}  ; as the core's XMN1
XRPB   TP    VMID  TPX   VSS  sg13_lv_nmos  w=8u    l=2u   m={nu}  ; as the core's XMN2
XTPA   tpa   TP    VDD   VDD  sg13_lv_pmos  w=1.2u  l=8u   m={nu}  ; copy of the core's PMOS tail, the same stack: gm/ID 9.2
XTPB   TP    TP    tpa   VDD  sg13_lv_pmos  w=1.2u  l=8u   m={nu}

*---- cascode bias: quarter-tail branches (IB/8), so the bias tracks the code --
* CN = Vgs(low-density NMOS) + Vgs(replica of the leg cascode): the leg's mirror device then keeps
* Vds of about Vgs(low-density NMOS), whatever the code (all densities track): 0.21, 0.28 and
* 0.14 V at tt, ss and ff (sizing table estimate).
XBCN1A cn1   TP    VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u   m={nu}  ; quarter-width PMOS tail stack: IB/8 into the CN stack
XBCN1B CN    TP    cn1   VDD  sg13_lv_pmos  w=0.3u  l=8u   m={nu}
XBCN2  CN    CN    CNA   VSS  sg13_lv_nmos  w=0.25u l=1u   m={nu}  ; leg cascode replica at 155 nA/um (its 72): Vgs 19 mV above it
XBCN3A CNA   CNA   bcn3m VSS  sg13_lv_nmos  w=1.8u  l=8u   m={nu}  ; low density, 22 nA/um: Vgs 0.19 V sets the mirror's Vds
XBCN3B bcn3m CNA   VSS   VSS  sg13_lv_nmos  w=1.8u  l=8u   m={nu}
* CP: one PMOS diode at a density far above the leg cascode's: VDD - CP = Vsg(cascode) + ~0.15 V
XBCP1A CP    TN    cp1   VSS  sg13_lv_nmos  w=0.3u  l=8u   m={nu}  ; quarter-width NMOS tail stack: IB/8 out of the CP diode
XBCP1B cp1   TN    VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u   m={nu}
XBCP2A CP    CP    bcp2m VDD  sg13_lv_pmos  w=0.15u l=8u   m={nu}  ; high density, 259 nA/um: Vsg 0.62 V, mirror Vsd ~ 0.25 V
XBCP2B bcp2m CP    VDD   VDD  sg13_lv_pmos  w=0.15u l=8u   m={nu}
.ends hyad_dac
