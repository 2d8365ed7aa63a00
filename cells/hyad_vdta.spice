* hyad_vdta: the VDTA core of Hyad: the gmF and gmS stages with their cascoded output legs
* (Hyad architecture, sections 1 and 2). This is the leaf that is drawn.
*
* Ports
*   VDD VSS          supplies
*   A                node A (IN): gmF in+, and the return of the gmF and gmS minus legs
*   B                node B: gmF's B leg output, gmS in+
*   VMID             in- of both stages (signal ground)
*   BP               gmF + copy            BP = gmF (vA - vMID)
*   LP LPX           gmS + copies          LP = LPX = gmS (vB - vMID)
*   HPF HPS          gmF and gmS + copies for the HP sum (R1: + copies, summed with -Ib at HP)
*   TNF TPF CNF CPF  gmF's tail gates (NMOS, PMOS) and leg cascode gates, from its DAC
*   TNS TPS CNS CPS  the same for gmS
* gmS has the same structure at twice the width (nu = 2): twice gmF's bias, so twice its linear
* output range, and C2 = 2 C1 keeps Q = 1 (architecture section 1, "The ambient (R2)"; the
* degenerated alternative was not taken, see docs/design-notes.md).
.subckt hyad_vdta VDD VSS A B VMID BP LP LPX HPF HPS TNF TPF CNF CPF TNS TPS CNS CPS
XF VDD VSS A VMID A B BP HPF TNF TPF CNF CPF hyad_ag nu=1   ; gmF: minus leg to A; plus legs to B, BP, HP
XS VDD VSS B VMID A LP HPS LPX TNS TPS CNS CPS hyad_ag nu=2 ; gmS: minus leg to A; plus legs to LP, HP, LPX
.ends hyad_vdta

* hyad_ag: one Arbel-Goldminz complementary stage, an NMOS and a PMOS source-coupled pair on the same
* inputs, each folded by wide-swing cascoded diode loads, with one minus leg (OM) and three plus legs
* (O1..O3). Every leg is a cascoded PMOS mirror output over a cascoded NMOS mirror output; a plus leg
* sources the copy of the NMOS pair's in+ drain and sinks the copy of the PMOS pair's in+ drain, so
* its current is gm (vINP - vINN) and its quiescent IB/4 cancels.
* Currents at nu = 1, mid code, tt: IB = 276 nA (both tails), about 70 nA in each pair device,
* diode and leg side. nu multiplies every device by m (identical unit devices, so gmS is exactly twice gmF:
* scaling W instead gave 1.84 from the narrow-width effect).
* gm = (gm_n + gm_p)/2 of one pair device each ~ IB/(4 n UT) ~ 2.2 uS at nu = 1 (sizing table; n ~ 1.2).
.subckt hyad_ag VDD VSS INP INN OM O1 O2 O3 TN TP CN CP params: nu=1
* -- NMOS pair and tail --
XMN1 DP1 INP SN VSS sg13_lv_nmos w=8u m={nu} l=2u     ; in+: 9 nA/um, gm/ID 31 at tt (sizing table): deep weak inversion, most gm per nA; 16 um2 against 1/f and offset
XMN2 DP2 INN SN VSS sg13_lv_nmos w=8u m={nu} l=2u     ; in-: matched to XMN1
XMNT SN TN VSS VSS sg13_lv_nmos w=1.15u m={nu} l=16u  ; NMOS tail IB/2: copy of the DAC's TN diode (R4); 125 nA/um, gm/ID 15 at tt (sizing table), Vdsat ~ 0.13 V.
*   Width 4% under the diode's 1.2 um: the tail sits at Vds ~ 0.35 V against the diode's 0.28 V, and this NMOS's
*   output conductance (~30%/V at L = 16 um) made it run 4% over the PMOS tail (design notes, 'tail imbalance')
* -- PMOS pair and tail; the pair's n-well is tied to its sources (no body effect: headroom at ss) --
XMP1 DN1 INP SP SP sg13_lv_pmos w=8u m={nu} l=2u      ; in+: 9 nA/um, gm/ID 30 at tt (sizing table): deep weak inversion, most gm per nA
XMP2 DN2 INN SP SP sg13_lv_pmos w=8u m={nu} l=2u      ; in-: matched to XMP1
XMPT SP TP VDD VDD sg13_lv_pmos w=1.2u m={nu} l=16u   ; PMOS tail IB/2: copy 1:1 of the DAC's TP diode (R4); 120 nA/um, gm/ID 8.9 at tt (sizing table): less noise than at gm/ID 15 (noise attempt 2); Vdsat ~ 0.2 V
* -- PMOS wide-swing cascoded diode loads of the NMOS pair --
XMPL1 XP1 DP1 VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u ; mirror input: 240 nA/um, gm/ID 8.4 at tt (sizing table, |Vds| 0.15 V): stronger inversion for less current noise per nA (noise attempt 3); 2.4 um2 keeps the pole near 1 MHz
XMPC1 DP1 CP XP1 VDD sg13_lv_pmos w=2u m={nu} l=1u    ; cascode: 36 nA/um, gm/ID 28 at tt (sizing table): weak inversion, Vdsat ~ 0.1 V
XMPL2 XP2 DP2 VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u ; as XMPL1 (in- side)
XMPC2 DP2 CP XP2 VDD sg13_lv_pmos w=2u m={nu} l=1u    ; as XMPC1
* -- NMOS wide-swing cascoded diode loads of the PMOS pair --
XMNL1 XN1 DN1 VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u ; mirror input: 240 nA/um, gm/ID 14.5 at tt (sizing table, |Vds| 0.15 V): moderate; 2.4 um2 keeps the pole near 1.2 MHz (see notes: excess phase)
XMNC1 DN1 CN XN1 VSS sg13_lv_nmos w=1u m={nu} l=1u     ; cascode: 72 nA/um, gm/ID 29 at tt (sizing table): weak inversion
XMNL2 XN2 DN2 VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u ; as XMNL1 (in- side)
XMNC2 DN2 CN XN2 VSS sg13_lv_nmos w=1u m={nu} l=1u     ; as XMNC1
* -- minus leg (copies of the in- drains) --
XMPOM XPOM DP2 VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u ; 1:1 copy of XMPL2
XMPCM OM CP XPOM VDD sg13_lv_pmos w=2u m={nu} l=1u     ; cascode, as XMPC2
XMNOM XNOM DN2 VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u ; 1:1 copy of XMNL2
XMNCM OM CN XNOM VSS sg13_lv_nmos w=1u m={nu} l=1u      ; cascode, as XMNC2
* -- plus legs (copies of the in+ drains), one each for O1, O2, O3 --
XMPO1 XPO1 DP1 VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u ; 1:1 copy of XMPL1
XMPC1O O1 CP XPO1 VDD sg13_lv_pmos w=2u m={nu} l=1u    ; cascode
XMNO1 XNO1 DN1 VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u ; 1:1 copy of XMNL1
XMNC1O O1 CN XNO1 VSS sg13_lv_nmos w=1u m={nu} l=1u     ; cascode
XMPO2 XPO2 DP1 VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u ; 1:1 copy of XMPL1
XMPC2O O2 CP XPO2 VDD sg13_lv_pmos w=2u m={nu} l=1u    ; cascode
XMNO2 XNO2 DN1 VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u ; 1:1 copy of XMNL1
XMNC2O O2 CN XNO2 VSS sg13_lv_nmos w=1u m={nu} l=1u     ; cascode
XMPO3 XPO3 DP1 VDD VDD sg13_lv_pmos w=0.3u m={nu} l=8u ; 1:1 copy of XMPL1
XMPC3O O3 CP XPO3 VDD sg13_lv_pmos w=2u m={nu} l=1u    ; cascode
XMNO3 XNO3 DN1 VSS VSS sg13_lv_nmos w=0.3u m={nu} l=8u ; 1:1 copy of XMNL1
XMNC3O O3 CN XNO3 VSS sg13_lv_nmos w=1u m={nu} l=1u     ; cascode
* -- estimated wire loads (removed once the core is drawn and extracted) --
XW1 DP1 VSS cparasitic c=8f   ; diode node, fans out to four gates
XW2 DN1 VSS cparasitic c=8f   ; diode node, fans out to four gates
XW3 DP2 VSS cparasitic c=4f   ; diode node, two gates
XW4 DN2 VSS cparasitic c=4f   ; diode node, two gates
XW5 SN VSS cparasitic c=3f    ; pair source
XW6 SP VSS cparasitic c=3f    ; pair source
.ends hyad_ag
