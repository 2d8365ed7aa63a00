*-------------------------------------------------------------------------------
* hyad.spice  top cell: current-mode VDTA biquad, LP BP HP outputs
*-------------------------------------------------------------------------------
* Hyad architecture, sections 1 and 2. Pin behaviour under misuse: datasheet, section 2.
*
* C1 = Cpd (2 pF, off chip) + C1m + wiring at node A; C2 = 2 C1 at node B, since gmS runs at twice
* gmF's bias: Q = sqrt(gmS C1 / (gmF C2)) = 1.
.subckt hyad VDD VSS IBIAS IN PDR LP BP HP LPX F3 F2 F1 F0 QT1 QT0

*---- bias: two DACs ---------------------------------------------------------
XDF  VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VSS VMID TNF TPF CNF CPF NB   hyad_dac nu=1  ; gmF: QT lowers it (QDIR low)
XDS  VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VDD VMID TNS TPS CNS CPS NBS  hyad_dac nu=2  ; gmS: QT raises it, twice the units (R2)

*---- core, conveyor and mid-rail ----------------------------------------------
* Order kept: with a 1 us largest step the start-up ramp converged only in it (design notes, 37).
XV   VDD VSS IN B VMID BP LP LPX HP HP TNF TPF CNF CPF TNS TPS CNS CPS  hyad_vdta     ; both HP copies sum at the pin
XP   VDD VSS PDR HP NB VMID                                           hyad_pdr       ; -Ib into HP, unfolded (R1)
XM   VDD VSS VMID                                                    hyad_mid
XPN  VDD VSS NB F3 F2 F1 F0 QT1 QT0                                  hyad_pins      ; open pins: codes 0, QT = 01 (7.3)

*---- filter capacitors --------------------------------------------------------
* C1m and C2 return to VMID, bottom plate (MINUS) on VMID: C2 starts at the operating point (S1)
* and supply ripple on VMID is common to the filter (S2). Their currents in VMID's impedance
* lower f0 at the top code (S3; 2 to 4% on the earlier diode-pair mid-rail, design notes 24, not
* remeasured on the resistor-fed one, whose tuning_high reads 58.3 kHz at ss 70 C).
XC1  IN   VMID  cap_cmim  w=49.4u  l=49.4u  ; C1m 3.66 pF: C1 = 2 + 3.66 + 0.1 pF centres f0's range (S3)
XC2  B    VMID  cap_cmim  w=87.6u  l=87.6u  ; C2 11.5 pF = 2 C1
XCB  VMID VSS   cap_cmim  w=80u    l=80u    ; 9.6 pF: what the area allows; f0/4 would need 356 pF (notes 14)

*---- estimated wire loads between blocks (the core's own are extracted) -------
XWA   IN   VSS  cparasitic  c=60f
XWB   B    VSS  cparasitic  c=60f
XWM   VMID VSS  cparasitic  c=40f
XWH   HP   VSS  cparasitic  c=30f
XWBP  BP   VSS  cparasitic  c=20f
XWLP  LP   VSS  cparasitic  c=20f
XWLX  LPX  VSS  cparasitic  c=20f
XWTF  TNF  VSS  cparasitic  c=10f
XWTS  TNS  VSS  cparasitic  c=10f
.ends hyad
