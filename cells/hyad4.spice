*-------------------------------------------------------------------------------
* hyad4.spice  fourth-order channel: two Hyad stages on one code bus
*-------------------------------------------------------------------------------
* Hyad architecture, section 7.6; design review T2 and T3. Pins: datasheet, section 10.
*
* Stage 1 is the filter hyad as it is (cells/hyad.spice, its blocks placed here again, since the
* second core needs stage 1's DAC gates and VMID, which hyad does not pin). Its BP copy feeds stage
* 2's node A2.
* Stage 2 is a second core, hyad_vdta, on stage 1's tail and cascode gates and on the same VMID:
* no DAC, mid-rail or pin pulls of its own, and no conveyor (T2: on a stand-in capacitor a
* conveyor gives no highpass, since BP1 enters A2 directly). Node A2 has no photodiode, so its
* C1m carries more MIM, to VMID. With 2 pF more (5.66 pF, C1 equal to stage 1's on paper) and
* C2 as stage 1's, the channel's centre sat 5.1 / 2.1 / 3.5% above stage 1's f0 at codes 0 / 8 /
* 15 at tt, 6.6% at code 0 at ff (schematic, ch_resp): the 30 nA ambient compresses stage 1's gmS
* (its Q 0.92 and f0 7.5% under stage 2's at code 0, tt), and the real responses put the
* cascade's peak above both stages' fitted f0. Both of stage 2's capacitors are 11% larger than
* that: f0 falls 11% and Q stays (design notes 113 and 114: with all of it in C1, Q rose to 1.11
* and the start-up at ss took 201 us; with all of it in C2, Q fell to 0.91 and the noise rose 4%).
*
* Pinned outputs: BP, the channel's bandpass (stage 2's BP copy); BP1, stage 1's bandpass (its
* gmF copy that hyad sums into HP), a second-order output that settles faster and shows stage 1's
* own f0; LP, stage 1's lowpass, which carries the ambient photocurrent (-Iamb at DC) for an
* ambient-light reading beside the LED channel. The copies with no pin (stage 1's gmS HP copy
* and LPX, stage 2's LP, LPX and both HP copies) end on VSS: each leg's PMOS side then sources
* its quiescent current into VSS and its NMOS side, with no Vds, carries none, so the supply
* current is what a held leg draws, and no signal current enters VMID, which both stages'
* capacitors and inputs use as signal ground. Stage 1's HP node also takes the conveyor's output:
* its PMOS common gate stays saturated with its drain on VSS (X is set by its gate), so PDR is
* held as in hyad.
.subckt hyad4 VDD VSS IBIAS IN PDR LP BP BP1 F3 F2 F1 F0 QT1 QT0

*---- bias: stage 1's two DACs, shared by both cores ---------------------------
XDF  VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VSS VMID TNF TPF CNF CPF NB   hyad_dac       ; gmF, both stages
XDS  VDD VSS IBIAS F3 F2 F1 F0 QT1 QT0 VDD VMID TNS TPS CNS CPS NBS  hyad_dac2      ; gmS, both stages

*---- stage 1: core, conveyor, mid-rail, pin pulls (as in hyad) -----------------
XV   VDD VSS IN B VMID A2 LP VSS BP1 VSS TNF TPF CNF CPF TNS TPS CNS CPS  hyad_vdta  ; BP into stage 2
XP   VDD VSS PDR VSS NB VMID                                           hyad_pdr      ; no HP pin: VSS
XM   VDD VSS VMID                                                    hyad_mid
XPN  VDD VSS NB F3 F2 F1 F0 QT1 QT0                                  hyad_pins

*---- stage 2: the second core on the same gates and VMID ------------------------
XV2  VDD VSS A2 B2 VMID BP VSS VSS VSS VSS TNF TPF CNF CPF TNS TPS CNS CPS  hyad_vdta ; LP, LPX, HP: VSS

*---- filter capacitors ----------------------------------------------------------
* Stage 1's, as in hyad (C1m, C2 two units, Cb two units).
XC1  IN   VMID  cap_cmim  w=49.4u  l=49.4u  ; C1m 3.66 pF (with Cpd 2 pF off chip)
XC2A B    VMID  cap_cmim  w=61.94u l=61.94u ; C2 = 2 C1, two units of 5.75 pF
XC2B B    VMID  cap_cmim  w=61.94u l=61.94u
XCBA VMID VSS   cap_cmim  w=56.57u l=56.57u ; Cb 9.6 pF, two units of 4.8 pF
XCBB VMID VSS   cap_cmim  w=56.57u l=56.57u
* Stage 2's, 1.5 fF/um2 and 40 aF/um of edge, each unit under MIM.g's 5625 um2: C1m with what
* stands for Cpd in one unit, 64.6 um for 6.26 + 0.01 pF (4173 um2); C2 = 2 C1 as two units of
* 65.1 um, 6.36 + 0.01 pF each (4238 um2).
XC1S A2   VMID  cap_cmim  w=64.6u  l=64.6u  ; 6.27 pF = 1.11 x (3.66 + 2 pF)
XC2C B2   VMID  cap_cmim  w=65.1u  l=65.1u  ; C2 12.7 pF = 1.11 x stage 1's 11.5 pF
XC2D B2   VMID  cap_cmim  w=65.1u  l=65.1u
.ends hyad4
