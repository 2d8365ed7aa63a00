*-------------------------------------------------------------------------------
* hyad.spice  top cell: current-mode VDTA biquad, LP BP HP outputs
*-------------------------------------------------------------------------------
* Hyad architecture, sections 1 and 2. Pin behaviour under misuse: datasheet, section 2.
*
* C1 = Cpd (2 pF, off chip) + C1m + wiring at node A; C2 = 2 C1 at node B, since gmS runs at twice
* gmF's bias: Q = sqrt(gmS C1 / (gmF C2)) = 1.
.subckt hyad VDD VSS IBIAS IN PDR LP BP HP LPX F3 F2 F1 F0 QT1 QT0

*---- bias: two DACs ---------------------------------------------------------
XDF  VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VSS VMID TNF TPF CNF CPF NB   hyad_dac       ; gmF: QT lowers it (QDIR low); nu = 1, the default (an extracted cell takes no parameter)
XDS  VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VDD VMID TNS TPS CNS CPS NBS  hyad_dac2       ; gmS: QT raises it, twice the units (R2)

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
* remeasured on the resistor-fed one, whose tuning_high reads 58.1 kHz at ss 70 C on the whole
* macro, CI run of 833ecf2).
XC1  IN   VMID  cap_cmim  w=49.4u  l=49.4u  ; C1m 3.66 pF: C1 = 2 + 3.66 + 0.1 pF centres f0's range (S3)
XC2A B    VMID  cap_cmim  w=61.94u l=61.94u ; C2 = 2 C1: two units of 5.75 pF, 11.5 pF as the
XC2B B    VMID  cap_cmim  w=61.94u l=61.94u ; single 87.6 um one was (one device at most 5625 um2, MIM.g)
XCBA VMID VSS   cap_cmim  w=56.57u l=56.57u ; Cb 9.6 pF, what the area allows (f0/4 would need 356 pF,
XCBB VMID VSS   cap_cmim  w=56.57u l=56.57u ; notes 14): two units of 4.8 pF (MIM.g)

* The wiring between the blocks is drawn (layout/hyad.py) and extracted with the macro.
.ends hyad
