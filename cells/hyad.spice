* hyad: top cell of the Hyad current-mode VDTA biquad (Hyad architecture, sections 1 and 2).
*
* Ports
*   VDD VSS   supply, 1.08 to 1.32 V
*   IBIAS     master bias input, 100 nA into the pin (two 50 nA stacks, one in each DAC)
*   IN        node A: photodiode cathode (photocurrent drawn out of IN)
*   PDR       photodiode anode return: the conveyor input. With the anode at VSS, leave PDR open:
*             HP is then invalid and the conveyor idles (R8)
*   LP BP HP LPX   high-impedance current outputs (positive = sourced by the pin), to be held
*             between 0.3 V and VDD - 0.28 V by the next stage
*   F3..F0    f0 code (binary, F3 the MSB), static levels
*   QT1 QT0   Q trim: 00, 01 (nominal), 10, 11 give Q ~ 0.90, 1.00, 1.11, 1.22
* Misuse of pins (hyad_pdr alone, hand runs recorded in docs/design-notes.md; the top-level misuse
* runs are not built yet):
*   PDR open: the conveyor idles (its sink is fed through the common-gate device), HP within 1 nA of 0.
*   PDR shorted to VSS: do not. The common-gate device then draws 20 to 82 uA into the HP pin from
*   whatever holds it (tt 50 uA); HP is invalid.
*   IBIAS open, and a code pin left floating: not characterised yet.
* Node A carries C1 = Cpd (2 pF, off chip) + C1m + wiring; node B carries C2 = 2 C1 (gmS at twice
* gmF's bias keeps Q = sqrt(gmS C1 / (gmF C2)) = 1).
.subckt hyad VDD VSS IBIAS IN PDR LP BP HP LPX F3 F2 F1 F0 QT1 QT0
XDF VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VSS VMID TNF TPF CNF CPF NB hyad_dac nu=1   ; gmF's DAC: QT lowers gmF (QDIR low)
XDS VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VDD VMID TNS TPS CNS CPS NBS hyad_dac nu=2   ; gmS's DAC: QT raises gmS (QDIR high), twice the units
XV VDD VSS IN B VMID BP LP LPX HP HP TNF TPF CNF CPF TNS TPS CNS CPS hyad_vdta ; core; both HP copies sum at the HP pin
XP VDD VSS PDR HP NB hyad_pdr      ; conveyor: passes -Ib (the photodiode branch current) to HP, unfolded (R1)
XM VDD VSS VMID hyad_mid            ; mid-rail
* C1m and C2 return to VMID, bottom plate (MINUS) on VMID: a discharged C2 then starts B at
* VMID, not 0.55 V below it (S1), and supply ripple on VMID no longer drives s(C1+C2) vMID into
* the nodes (S2). VMID's impedance carries their currents, which lowers f0 2 to 4% (S3).
XC1 IN VMID cap_cmim w=49.4u l=49.4u  ; C1m = 3.66 pF: C1 = 2 + 3.66 + ~0.1 pF wiring and gates = 5.76 pF; with K = 3 it centres f0's range with 5% margin on both tuning rows (S3)
XC2 B VMID cap_cmim w=87.6u l=87.6u   ; C2 = 11.5 pF = 2 x C1
XCB VMID VSS cap_cmim w=80u l=80u     ; VMID bypass, 9.6 pF: what the MIM area allows. R3's corner at f0/4 would need
*                                      ~356 pF at ss; hyad_mid meets its 55 nV/rtHz without any bypass (design notes, 14)
* estimated wire loads between blocks
XWA IN VSS cparasitic c=60f
XWB B VSS cparasitic c=60f
XWM VMID VSS cparasitic c=40f
XWH HP VSS cparasitic c=30f
XWBP BP VSS cparasitic c=20f
XWLP LP VSS cparasitic c=20f
XWLX LPX VSS cparasitic c=20f
XWTF TNF VSS cparasitic c=10f
XWTS TNS VSS cparasitic c=10f
.ends hyad
