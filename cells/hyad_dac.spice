* hyad_dac: 4-bit binary-weighted mirror DAC with Q-trim ratio legs (Hyad architecture, section 2).
* Used twice: for gmF (nu = 1, QDIR = VSS) and for gmS (nu = 2, QDIR = VDD).
*
* Ports
*   VDD VSS      supplies
*   IREF         master bias input: the top of this cell's 50 nA stack (both DACs share the node,
*                which is the IBIAS pin, at Vgs(master) + Vgs(cascode), about 0.35 V at tt)
*   NB           output: the gate of the master diode (hyad_pdr mirrors it)
*   F3..F0       f0 code, static levels on NMOS switch gates (high = unit on)
*   QT1 QT0      Q trim, static levels on switch gates
*   QDIR         direction of the trim: VDD raises the current with QT, VSS lowers it (R9)
*   TN TP        gate nodes of the stage's NMOS and PMOS tails (both from one node, R4)
*   CN CP        gate nodes of the stage's NMOS and PMOS leg cascodes
* Parameter nu: multiplicity (m) of the code units and of everything after them (gmS runs at twice
* gmF's bias, architecture section 1, "The ambient (R2)"); the ratio stage does not scale.
*
* Current law: I(PL) = Ir x units, Ir = one ratio unit (a copy of one master unit, 12.6 nA at tt), with
*   QDIR = VDD: units = 9 + QT  -> 9, 10, 11, 12 for QT = 00, 01, 10, 11
*   QDIR = VSS: units = 8 + (3 - QT) -> 11, 10, 9, 8
* Each code unit copies I(PL)/11, so each tail carries nu x Ir x (units/11) x (3 + code), and
* Q = sqrt(gmS/gmF) moves 0.90, 1.00, 1.11, 1.22 with f0 within 2% (R9).
* Every branch after PL is 1:1 with the tail it feeds (R4): TN's diode is a copy of the core's NMOS
* tail, TP's diode a copy of its PMOS tail.
.subckt hyad_dac VDD VSS IREF F3 F2 F1 F0 QT1 QT0 QDIR VMID TN TP CN CP NB params: nu=1

* ---- master: 50 nA of the 100 nA IBIAS (the other half in the twin DAC) ----
* Four unit devices (the ratio units' own size, so no narrow-width error) under a diode-connected
* replica of the ratio units' cascodes: the stack's top, IREF, is then the cascodes' gate, and every
* ratio unit sits at the master's Vds. With w = 4 um for the master and uncascoded w = 1 um units at
* 0.8 V, a unit carried 0.229, 0.176 and 0.295 of the master at tt, ss and ff (design notes).
XMREF NB NB VSS VSS sg13_lv_nmos w=1u l=16u m=4      ; 12.5 nA per unit device, 12 nA/um, gm/ID 27 at tt (sizing table, diode): deep weak inversion; L = 16 um for matching
XMREFC IREF IREF NB VSS sg13_lv_nmos w=1u l=1u m=4   ; replica of the unit cascodes (12.5 nA each; 12 nA/um, gm/ID 31 at tt (sizing table)): sets their gate voltage

* ---- ratio stage: NMOS units of 12.5 nA (one master unit each), cascoded, into PL ----
* Each unit is its own instance so that units mismatch independently; each has the same series
* switches as the switched ones so that all unit drains sit at the same voltage. Switch sizes: an off
* NMOS switch here has Vgs = 0 (w/l = 2 leaked 12 nA into PL at ff, 70 C), and a switch whose gate
* is at VDD leaks ~1.3 nA per um2 of gate at ff (a w 0.5, l 8 um switch did), so both w/l and w.l
* are small: NMOS w 0.15, l 1 um; PMOS w 0.3, l 1 um. On, they pass 12.5 to 25 nA easily.
XU0 u0s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; always-on unit 1 of 8 (base): 12 nA/um, gm/ID 26 at tt (sizing table)
XU0C u0 IREF u0s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU1 u1s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU1C u1 IREF u1s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU2 u2s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU2C u2 IREF u2s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU3 u3s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU3C u3 IREF u3s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU4 u4s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU4C u4 IREF u4s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU5 u5s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU5C u5 IREF u5s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU6 u6s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU6C u6 IREF u6s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XU7 u7s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; base: 12 nA/um, gm/ID 26 at tt (sizing table)
XU7C u7 IREF u7s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XS0 PL VDD u0 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch: same drop as the switched units
XS1 PL VDD u1 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
XS2 PL VDD u2 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
XS3 PL VDD u3 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
XS4 PL VDD u4 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
XS5 PL VDD u5 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
XS6 PL VDD u6 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
XS7 PL VDD u7 VSS sg13_lv_nmos w=0.15u l=1u    ; always-on switch
* ninth base unit, on only for QDIR = VDD (9 + QT); for QDIR = VSS the base is 8
XU8 u8s NB VSS VSS sg13_lv_nmos w=1u l=16u   ; direction unit: 12 nA/um, gm/ID 26 at tt (sizing table)
XU8C u8 IREF u8s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XS8 PL QDIR u8 VSS sg13_lv_nmos w=0.15u l=1u   ; on when QDIR is high
* raise legs (QDIR = VDD): on when QTk is high; NMOS switch on QTk in series with one on QDIR
XUR0 ur0s NB VSS VSS sg13_lv_nmos w=1u l=16u  ; QT0 raise, weight 1: 12 nA/um, gm/ID 26 at tt (sizing table)
XUR0C ur0 IREF ur0s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XSR0A r0 QT0 ur0 VSS sg13_lv_nmos w=0.15u l=1u  ; QT0 high
XSR0B PL QDIR r0 VSS sg13_lv_nmos w=0.15u l=1u  ; and QDIR high
XUR1 ur1s NB VSS VSS sg13_lv_nmos w=1u l=16u  ; QT1 raise, weight 2 (unit a): 12 nA/um, gm/ID 26 at tt (sizing table)
XUR1C ur1 IREF ur1s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XUR2 ur2s NB VSS VSS sg13_lv_nmos w=1u l=16u  ; QT1 raise, weight 2 (unit b): 12 nA/um, gm/ID 26 at tt (sizing table)
XUR2C ur2 IREF ur2s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XSR1A r1 QT1 ur1 VSS sg13_lv_nmos w=0.15u l=1u  ; QT1 high
XSR2A r1 QT1 ur2 VSS sg13_lv_nmos w=0.15u l=1u  ; QT1 high
XSR1B PL QDIR r1 VSS sg13_lv_nmos w=0.15u l=1u  ; and QDIR high (carries two units)
* lower legs (QDIR = VSS): on when QTk is low; PMOS switch on QTk in series with one on QDIR.
* They sit next to PL (about VDD - 0.4 V), so a grounded gate turns them fully on.
XUL0 ul0s NB VSS VSS sg13_lv_nmos w=1u l=16u  ; QT0 lower, weight 1: 12 nA/um, gm/ID 26 at tt (sizing table)
XUL0C ul0 IREF ul0s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XSL0A l0 QT0 ul0 VDD sg13_lv_pmos w=0.3u l=1u  ; QT0 low
XSL0B PL QDIR l0 VDD sg13_lv_pmos w=0.3u l=1u  ; and QDIR low
XUL1 ul1s NB VSS VSS sg13_lv_nmos w=1u l=16u  ; QT1 lower, weight 2 (unit a): 12 nA/um, gm/ID 26 at tt (sizing table)
XUL1C ul1 IREF ul1s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XUL2 ul2s NB VSS VSS sg13_lv_nmos w=1u l=16u  ; QT1 lower, weight 2 (unit b): 12 nA/um, gm/ID 26 at tt (sizing table)
XUL2C ul2 IREF ul2s VSS sg13_lv_nmos w=1u l=1u   ; cascode: Vds of the unit = Vds of the master; 12 nA/um, gm/ID 31 at tt (sizing table)
XSL1A l1 QT1 ul1 VDD sg13_lv_pmos w=0.3u l=1u  ; QT1 low
XSL2A l1 QT1 ul2 VDD sg13_lv_pmos w=0.3u l=1u  ; QT1 low
XSL1B PL QDIR l1 VDD sg13_lv_pmos w=0.3u l=1u  ; and QDIR low (carries two units)

* ---- PL: PMOS diode that sums the ratio stage, 10 ratio units at nominal (126 nA at tt) ----
XPL PL PL VDD VDD sg13_lv_pmos w=1u m=11 l=16u ; eleven code-unit devices in parallel (12 nA/um, gm/ID 21 at tt (sizing table, diode)): each code unit copies I(PL)/11; a single
*                                               w = 12 um diode gave units 22% high (narrow-width effect, design notes)

* ---- code units: PMOS copies of PL/11, nu x 11.5 nA each at nominal, tt (Iu of the DAC law) ----
* Iu centres f0 between the tuning limits, the lowest f0 at ff 0 C and the highest at ss 70 C
* (tune bench; design notes).
* Each unit has a PMOS cascode (gate VKC) so that its Vsd equals PL's: uncascoded, the units ran
* 23% over PL and moved with TN's voltage, which compressed the code range (design notes).
XKR KR KR VDD VDD sg13_lv_pmos w=1u l=16u        ; VKC replica: at a unit's density its Vsg is PL's
XKC VKC VKC KR VDD sg13_lv_pmos w=1u l=1u        ; diode replica of the unit cascodes: VKC = V(PL) - Vsg(cascode)
XKS VKC NB VSS VSS sg13_lv_nmos w=1u l=16u       ; one master unit (12.5 nA) feeds the replica branch
* K = 3 always-on units and 1, 2, 4, 8 switched ones (range 18/3 = 6, S3; K = 4 gave 4.75); each unit a separate instance (matching).
* Switches: NMOS in the unit's drain, gate on the code pin; the summing node is TN, near 0.3 V,
* so a high gate (VDD) leaves 0.7 V or more of drive even at 1.08 V. Off, the unit side rises to
* VDD and Vgs = -0.3 V; the gate area is small (w 0.5, l 0.13 um) against gate leakage at ff.
XK0 k0 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u   ; K unit 1 of 3: 11.5 nA per nu, 12 nA/um, gm/ID 21 at tt (sizing table); 16 um2 for sigma(I) ~ 1.2%
XK0C k0c VKC k0 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XK1 k1 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u   ; K unit: 12 nA/um, gm/ID 21 at tt (sizing table)
XK1C k1c VKC k1 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XK2 k2 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u   ; K unit: 12 nA/um, gm/ID 21 at tt (sizing table)
XK2C k2c VKC k2 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XSK0 TN VDD k0c VSS sg13_lv_nmos w=0.5u l=0.13u      ; always-on switch (matches the switched units' drop)
XSK1 TN VDD k1c VSS sg13_lv_nmos w=0.5u l=0.13u      ; always-on switch
XSK2 TN VDD k2c VSS sg13_lv_nmos w=0.5u l=0.13u      ; always-on switch
XC00 c00 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F0 weight 1: 12 nA/um, gm/ID 21 at tt (sizing table)
XC00C c00c VKC c00 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XSC00 TN F0 c00c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F0 switch
XC10 c10 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F1 weight 2: 12 nA/um, gm/ID 21 at tt (sizing table)
XC10C c10c VKC c10 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC11 c11 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F1 weight 2: 12 nA/um, gm/ID 21 at tt (sizing table)
XC11C c11c VKC c11 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XSC10 TN F1 c10c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F1 switch
XSC11 TN F1 c11c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F1 switch
XC20 c20 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F2 weight 4: 12 nA/um, gm/ID 21 at tt (sizing table)
XC20C c20c VKC c20 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC21 c21 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F2 weight 4: 12 nA/um, gm/ID 21 at tt (sizing table)
XC21C c21c VKC c21 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC22 c22 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F2 weight 4: 12 nA/um, gm/ID 21 at tt (sizing table)
XC22C c22c VKC c22 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC23 c23 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F2 weight 4: 12 nA/um, gm/ID 21 at tt (sizing table)
XC23C c23c VKC c23 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XSC20 TN F2 c20c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F2 switch
XSC21 TN F2 c21c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F2 switch
XSC22 TN F2 c22c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F2 switch
XSC23 TN F2 c23c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F2 switch
XC30 c30 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC30C c30c VKC c30 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC31 c31 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC31C c31c VKC c31 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC32 c32 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC32C c32c VKC c32 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC33 c33 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC33C c33c VKC c33 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC34 c34 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC34C c34c VKC c34 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC35 c35 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC35C c35c VKC c35 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC36 c36 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC36C c36c VKC c36 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XC37 c37 PL VDD VDD sg13_lv_pmos w=1u m={nu} l=16u ; F3 weight 8: 12 nA/um, gm/ID 21 at tt (sizing table)
XC37C c37c VKC c37 VDD sg13_lv_pmos w=1u m={nu} l=1u   ; cascode: holds the unit's Vsd at PL's; 12 nA/um, gm/ID 30 at tt (sizing table)
XSC30 TN F3 c30c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC31 TN F3 c31c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC32 TN F3 c32c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC33 TN F3 c33c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC34 TN F3 c34c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC35 TN F3 c35c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC36 TN F3 c36c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch
XSC37 TN F3 c37c VSS sg13_lv_nmos w=0.5u l=0.13u     ; F3 switch

* ---- tail reference node TN and its PMOS twin TP (R4: both tails from one node, 1:1) ----
* Each 16 um channel is two 8 um units in series on one gate (kit models stated to L = 10 um, S5),
* the same stack as the core's tails.
XTNA TN TN tna VSS sg13_lv_nmos w=1.2u m={nu} l=8u      ; copy of the core's NMOS tail: 130 nA per nu at mid code (thd bench, tt), gm/ID 15 (sizing table, diode)
XTNB tna TN VSS VSS sg13_lv_nmos w=1.2u m={nu} l=8u
XTNPA TPX TN tnp VSS sg13_lv_nmos w=1.2u m={nu} l=8u    ; second copy of TN, the same stack: its current feeds TP's diode
XTNPB tnp TN VSS VSS sg13_lv_nmos w=1.2u m={nu} l=8u
* Replica of the core's NMOS input pair, gate on VMID (S4): two pair devices at IB/4 each hold
* TPX at VMID - Vgs(pair), the core's NMOS tail source SN, at every corner and code. XTNPA/B and
* the core tail then see the same Vds, so the PMOS tail (a copy of TP) carries the NMOS tail's
* current; the NMOS's ~30%/V output conductance no longer enters the balance.
XRPA TP VMID TPX VSS sg13_lv_nmos w=8u m={nu} l=2u       ; as the core's XMN1
XRPB TP VMID TPX VSS sg13_lv_nmos w=8u m={nu} l=2u       ; as the core's XMN2
XTPA tpa TP VDD VDD sg13_lv_pmos w=1.2u m={nu} l=8u      ; copy of the core's PMOS tail, the same stack: gm/ID 9.2 at tt (sizing table, diode)
XTPB TP TP tpa VDD sg13_lv_pmos w=1.2u m={nu} l=8u

* ---- cascode bias: branches of a quarter of a tail (IB/8), so the bias tracks the code ----
* CN = Vgs(low-density NMOS) + Vgs(replica of the leg cascode): the leg's mirror device then keeps
* Vds of about Vgs(low-density NMOS), whatever the code (all densities track): 0.21, 0.28 and
* 0.14 V at tt, ss and ff (sizing table estimate).
XBCN1A cn1 TP VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u   ; quarter of the PMOS tail (a quarter-width stack): IB/8 into the CN stack (40 nA, gm/ID 9.1 at tt (sizing table))
XBCN1B CN TP cn1 VDD sg13_lv_pmos w=0.3u m={nu} l=8u
XBCN2 CN CN CNA VSS sg13_lv_nmos w=0.25u m={nu} l=1u    ; replica of the leg's NMOS cascode but at 155 nA/um (the cascode's 72), gm/ID 28 at tt (sizing table, diode): Vgs 19 mV above it
XBCN3 CNA CNA VSS VSS sg13_lv_nmos w=1.8u m={nu} l=16u  ; low density: 22 nA/um, gm/ID 24 at tt (sizing table, diode); Vgs 0.19 V sets the mirror's Vds (~0.21 V with XBCN2)
* CP: one PMOS diode at a density far above the leg cascode's, so that VDD - CP = Vsg(cascode) + ~0.15 V
XBCP1A CP TN cp1 VSS sg13_lv_nmos w=0.3u m={nu} l=8u    ; quarter of the NMOS tail (a quarter-width stack): IB/8 out of the CP diode (39 nA, gm/ID 14 at tt (sizing table))
XBCP1B cp1 TN VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u
XBCP2 CP CP VDD VDD sg13_lv_pmos w=0.15u m={nu} l=16u   ; high density: 259 nA/um, gm/ID 7.1 at tt (sizing table, diode); Vsg 0.62 V: PMOS mirror Vsd ~ 0.25 V (table estimate), above its ~0.2 V Vdsat
.ends hyad_dac
