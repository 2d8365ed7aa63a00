*-------------------------------------------------------------------------------
* hyad_vdta.spice  VDTA core: gmF and gmS stages, eight cascoded legs
*-------------------------------------------------------------------------------
* The leaf that is drawn (layout/hyad_vdta.py). Hyad architecture, sections 1 and 2.
*
* Node A is IN; B is the second integrator's node; VMID is both stages' in- (signal ground). BP
* is gmF's copy, LP and LPX gmS's; HPF and HPS are gmF's and gmS's copies that sum with the
* conveyor's -Ib at HP (R1). Each stage's tail and leg-cascode gates come from its own DAC.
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
* Mid code, tt, nu = 1: IB = 252 nA (both tails, the thd bench's replica on the whole macro, CI
* run of 833ecf2; 260 nA read in the DAC with the core alone extracted), ~63 nA per pair device
* and per leg side; gm = 2 pi f0 C1 = 1.73 uS (f0 47.8 kHz, resp bench, same run).
.subckt hyad_ag VDD VSS INP INN OM O1 O2 O3 TN TP CN CP params: nu=1

*---- NMOS pair and tail -------------------------------------------------------
XMN1   DP1   INP  SN    VSS  sg13_lv_nmos  w=8u    l=2u  m={nu}  ; gm/ID 31: most gm per nA; 16 um2 for 1/f and offset
XMN2   DP2   INN  SN    VSS  sg13_lv_nmos  w=8u    l=2u  m={nu}
* Tail: a 16 um channel as two 8 um units on one gate (kit models stated to L = 10 um, S5),
* the same stack as the DAC's TN diode and its replica-held copy.
XMNTA  SN    TN   SNT   VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}  ; IB/2, gm/ID 15: Vdsat ~ 0.13 V
XMNTB  SNT   TN   VSS   VSS  sg13_lv_nmos  w=1.2u  l=8u  m={nu}

*---- PMOS pair and tail (pair well on its sources: no body effect, headroom at ss) --
XMP1   DN1   INP  SP    SP   sg13_lv_pmos  w=8u    l=2u  m={nu}  ; gm/ID 30
XMP2   DN2   INN  SP    SP   sg13_lv_pmos  w=8u    l=2u  m={nu}
XMPTA  SPT   TP   VDD   VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}  ; IB/2, gm/ID 9: less noise per nA (noise attempt 2)
XMPTB  SP    TP   SPT   VDD  sg13_lv_pmos  w=1.2u  l=8u  m={nu}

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
