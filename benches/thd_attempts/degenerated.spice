*-------------------------------------------------------------------------------
* degenerated.spice  THD attempt: split sources, MOS degeneration
*-------------------------------------------------------------------------------
* Not the product: a variant of cells/hyad_vdta.spice for the THD stretch row (Hyad
* architecture, section 7.4), run by `make thd-attempts` on a scratch copy; its figures are in
* the Hyad design notes, "THD attempts", note 79.
*
* Ports
*   A                node A (IN): gmF in+, return of both minus legs
*   B                node B: gmF's B leg, gmS in+
*   VMID             in- of both stages (signal ground)
*   BP               gmF + copy          BP = gmF (vA - vMID)
*   LP LPX           gmS + copies        LP = LPX = gmS (vB - vMID)
*   HPF HPS          gmF and gmS + copies, summed with -Ib at HP (R1)
*   TNF TPF CNF CPF  gmF's tail and leg-cascode gates, from its DAC
*   TNS TPS CNS CPS  the same for gmS
.subckt hyad_vdta VDD VSS A B VMID BP LP LPX HPF HPS TNF TPF CNF CPF TNS TPS CNS CPS
XF  VDD VSS A VMID A B  BP  HPF TNF TPF CNF CPF hyad_ag nu=1   ; gmF: minus leg to A; B, BP, HP
XS  VDD VSS B VMID A LP HPS LPX TNS TPS CNS CPS hyad_ag nu=2   ; gmS: twice the units (R2)
.ends hyad_vdta

*-------------------------------------------------------------------------------
* hyad_ag  one Arbel-Goldminz stage: N and P pairs, folded cascoded legs
*-------------------------------------------------------------------------------
* A plus leg sources the copy of the NMOS pair's in+ drain and sinks the copy of the PMOS pair's
* in+ drain: gm (vINP - vINN), and its quiescent IB/4 cancels while the two tails are equal (S4;
* the DAC's replica holds them so). nu multiplies every device by m: identical units, so gmS is
* exactly twice gmF (widths do not scale currents in this kit).
* Mid code, tt, nu = 1: IB = 260 nA (both tails, thd bench), ~65 nA per pair device and per leg
* side; gm = 2 pi f0 C1 = 1.75 uS (f0 48.3 kHz, resp bench on the extracted core).
.subckt hyad_ag VDD VSS INP INN OM O1 O2 O3 TN TP CN CP params: nu=1

*---- NMOS degenerated pair and tails (attempt 2: split sources, MOS degeneration) --
* Each input device on its own half tail; between the split sources two weak-inversion triode
* devices, gated by in+ and by in-, of 2/5 the input device's units. In weak inversion their
* conductance follows the tail current (it tracks every code and corner) and, gated from both
* inputs, it keeps the stage odd. Shape ~ a multi-tanh doublet of offset nUT ln 4: gm 0.62 of
* one pair's. Input devices 5 units of w 3.2 l 4 um, the 8/2 um device's W/L: at IB/4 the DAC
* replica's Vgs within 5 mV (S4), as in doublet.spice.
XMN1   DP1   INP  SN1   VSS  sg13_lv_nmos  w=3.2u  l=4u  m={5*nu}
XMN2   DP2   INN  SN2   VSS  sg13_lv_nmos  w=3.2u  l=4u  m={5*nu}
XMNRA  SN1   INP  SN2   VSS  sg13_lv_nmos  w=3.2u  l=4u  m={2*nu}  ; triode, Vds ~ 0 at rest
XMNRM  SN1   INN  SN2   VSS  sg13_lv_nmos  w=3.2u  l=4u  m={2*nu}
* Half tails: four units in series on TN, the bottom NMOS one 7 um (balance, as in doublet.spice).
XMNTA1 SN1   TN   SNA1  VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}
XMNTA2 SNA1  TN   SNA2  VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}
XMNTA3 SNA2  TN   SNA3  VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}
XMNTA4 SNA3  TN   VSS   VSS  sg13_lv_nmos  w=1.2u  l=7u  m={nu}
XMNTB1 SN2   TN   SNB1  VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}
XMNTB2 SNB1  TN   SNB2  VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}
XMNTB3 SNB2  TN   SNB3  VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}
XMNTB4 SNB3  TN   VSS   VSS  sg13_lv_nmos  w=1.2u  l=7u  m={nu}

*---- PMOS degenerated pair and tails (two wells, each on its side's source) ----
XMP1   DN1   INP  SP1   SP1  sg13_lv_pmos  w=3.2u  l=4u  m={5*nu}
XMP2   DN2   INN  SP2   SP2  sg13_lv_pmos  w=3.2u  l=4u  m={5*nu}
XMPRA  SP2   INP  SP1   SP1  sg13_lv_pmos  w=3.2u  l=4u  m={2*nu}  ; in SP1's well
XMPRM  SP1   INN  SP2   SP2  sg13_lv_pmos  w=3.2u  l=4u  m={2*nu}  ; in SP2's well
XMPTA1 SPA1  TP   VDD   VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTA2 SPA2  TP   SPA1  VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTA3 SPA3  TP   SPA2  VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTA4 SP1   TP   SPA3  VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTB1 SPB1  TP   VDD   VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTB2 SPB2  TP   SPB1  VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTB3 SPB3  TP   SPB2  VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}
XMPTB4 SP2   TP   SPB3  VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}

*---- PMOS cascoded diode loads of the NMOS pair -------------------------------
XMPL1  XP1   DP1  VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u  m={nu}  ; gm/ID 8.4: low current noise (noise attempt 3); 2.4 um2, pole ~1 MHz
XMPC1  DP1   CP   XP1   VDD  sg13_lv_pmos  w=2u    l=1u  m={nu}  ; weak inversion, Vdsat ~ 0.1 V
XMPL2  XP2   DP2  VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u  m={nu}
XMPC2  DP2   CP   XP2   VDD  sg13_lv_pmos  w=2u    l=1u  m={nu}

*---- NMOS cascoded diode loads of the PMOS pair -------------------------------
XMNL1  XN1   DN1  VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u  m={nu}  ; gm/ID 14.5; 2.4 um2, pole ~1.2 MHz (excess phase, notes 2)
XMNC1  DN1   CN   XN1   VSS  sg13_lv_nmos  w=1u    l=1u  m={nu}  ; weak inversion
XMNL2  XN2   DN2  VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u  m={nu}
XMNC2  DN2   CN   XN2   VSS  sg13_lv_nmos  w=1u    l=1u  m={nu}

*---- minus leg: copies of the in- drains --------------------------------------
XMPOM  XPOM  DP2  VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u  m={nu}
XMPCM  OM    CP   XPOM  VDD  sg13_lv_pmos  w=2u    l=1u  m={nu}
XMNOM  XNOM  DN2  VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u  m={nu}
XMNCM  OM    CN   XNOM  VSS  sg13_lv_nmos  w=1u    l=1u  m={nu}

*---- plus legs: copies of the in+ drains, to O1, O2, O3 -----------------------
XMPO1  XPO1  DP1  VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u  m={nu}
XMPC1O O1    CP   XPO1  VDD  sg13_lv_pmos  w=2u    l=1u  m={nu}
XMNO1  XNO1  DN1  VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u  m={nu}
XMNC1O O1    CN   XNO1  VSS  sg13_lv_nmos  w=1u    l=1u  m={nu}
XMPO2  XPO2  DP1  VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u  m={nu}
XMPC2O O2    CP   XPO2  VDD  sg13_lv_pmos  w=2u    l=1u  m={nu}
XMNO2  XNO2  DN1  VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u  m={nu}
XMNC2O O2    CN   XNO2  VSS  sg13_lv_nmos  w=1u    l=1u  m={nu}
XMPO3  XPO3  DP1  VDD   VDD  sg13_lv_pmos  w=0.3u  l=8u  m={nu}
XMPC3O O3    CP   XPO3  VDD  sg13_lv_pmos  w=2u    l=1u  m={nu}
XMNO3  XNO3  DN1  VSS   VSS  sg13_lv_nmos  w=0.3u  l=8u  m={nu}
XMNC3O O3    CN   XNO3  VSS  sg13_lv_nmos  w=1u    l=1u  m={nu}
.ends hyad_ag
