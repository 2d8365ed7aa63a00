* hyad_mid: mid-rail generator (Hyad architecture, sections 2 and 3; design review R3, R10).
* Ports: VDD VSS VMID.
* One branch: a PMOS diode (VDD to VMID) over an NMOS diode (VMID to VSS). VMID is the signal
* ground of both transconductors' inputs. VMID = VGS of the NMOS diode, so it tracks the NMOS input
* pair's VGS, and VDD - VMID tracks the PMOS pair's VSG. It self-biases: no start-up circuit.
* Each diode is one long composite device made of series l=20u units on one gate (separate
* instances, one well / one substrate); the units stand for one drawn device per finger row.
* Sizing: VGS is fixed by VMID = 0.55 V and the kit's low thresholds, so the inversion level is set
* by the supply, not by the size: both diodes sit at gm/ID ~ 6 /V (inversion coefficient ~ 20, the
* low edge of strong inversion), which is what keeps the current flattest over corners (a weaker
* inversion or a taller stack makes it more exponential). The current is set by the VMID noise at
* ss (design review R3: at most 55 nV/sqrt(Hz)): the white noise is ~sqrt(4kT*1.1/(gmn+gmp))
* (factor fitted in hand runs), so ss needs gmn+gmp >= ~8 uS, i.e. ~0.5 uA at ss and ~1 uA at tt.
* The same pair scaled to the first budget's 0.3 uA (tt) read 82 nV/sqrt(Hz) at ss in a hand run,
* so the branch was raised. The large gate areas (P 1600 um2, N 400 um2) keep 1/f low at 1 kHz
* and put ~11 pF of gate capacitance on VMID (with the 1 pF load: an RC corner near 150 kHz at tt).
* Figures from benches/mid_noise.sp (1 pF load, no bypass; signoff sim, schematic, .noise estimate):
*   corner  vmid_v  imid_ua  rout_kohm  C on VMID  vn_1k  vn_10k  vn_max (nV/sqrt(Hz), 1-200 kHz)
*   tt      0.553   0.97     88         11.7 pF    44.8   40.9    44.8
*   ss      0.473   0.49     120        11.3 pF    47.5   44.4    47.5   (limit 55 at ss)
*   ff      0.645   1.52     77         12.0 pF    46.8   41.9    46.8
*   A bypass for a VMID corner at f0/4 (3.6 kHz) would need 356 pF more at ss (486 tt, 558 ff).
.subckt hyad_mid VDD VSS VMID
* PMOS diode: W/L = 20/80 in total; ~1 uA at tt with VSG ~ 0.65 V (gm/ID ~ 6); 1600 um2 of gate
* against 1/f (the PMOS flicker set the 1 kHz noise in smaller trials); ng=4 folds each 20u unit.
XP1 VMID VMID p1  VDD sg13_lv_pmos w=20u l=20u ng=4
XP2 p1   VMID p2  VDD sg13_lv_pmos w=20u l=20u ng=4
XP3 p2   VMID p3  VDD sg13_lv_pmos w=20u l=20u ng=4
XP4 p3   VMID VDD VDD sg13_lv_pmos w=20u l=20u ng=4
* NMOS diode: W/L = 4/100 in total; sets VMID = VGS = 0.55 V at tt at the PMOS diode's current
* (gm/ID ~ 6): at VGS = 0.55 V the diode must be weak (W/L 1/25), hence the long L; 400 um2 of
* gate against 1/f.
XN1 VMID VMID n1  VSS sg13_lv_nmos w=4u l=20u
XN2 n1   VMID n2  VSS sg13_lv_nmos w=4u l=20u
XN3 n2   VMID n3  VSS sg13_lv_nmos w=4u l=20u
XN4 n3   VMID n4  VSS sg13_lv_nmos w=4u l=20u
XN5 n4   VMID VSS VSS sg13_lv_nmos w=4u l=20u
.ends hyad_mid
