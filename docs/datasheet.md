# Hyad: tunable current-mode bandpass filter, 20 to 50 kHz, under 10 µW

IHP SG13G2 LV devices, 1.2 V. Datasheet of the IP block `hyad` (cells/hyad.spice).

## 1. Description

Hyad selects the LED-modulated part of a photodiode current, near 32 kHz, from ambient light and
100 Hz lamp flicker, for optical proximity sensor chips. It is one voltage differencing
transconductance amplifier (VDTA; "Single VDTA-based Current-mode Electronically-tunable
Multifunction Filter", Satansup and Tangsrirat, 2013, section 3) with two MIM capacitors returned
to an internal mid-rail. Both transconductors are Arbel-Goldminz complementary pairs in weak
inversion. Cascoded output copies of both transconductors give lowpass, bandpass and highpass as
high-impedance currents (LP, BP, HP, and a second lowpass LPX), so a following stage can take any
of them without a further active stage. A common-gate conveyor returns the photodiode's anode and
sums the input current into HP.

- f0 tuned by two 4-bit mirror DACs, about 5 to 1 at constant Q; Q trimmed by a 2-bit ratio pin.
- BP peak gain 1, LP DC gain 1 (LP carries the ambient), HP gain -(C1 - Cpd)/C1, about -0.65:
  the gain of HP's transfer function, which HP follows over the band of the function_tt row
  (2 to 200 kHz wherever the ideal response is above -20 dB, mid code: within 0.84 dB at tt,
  section 4).
- 30 nA of ambient photocurrent carried at full Q; 5.4 µW at 1.2 V, mid code (section 4).
- 10 mV of supply ripple at 32 kHz gives under 0.11 nA at BP (psr row, 0.1051 nA at ss, section 4)
  with the bias source's capacitance returned to VDD (returned to VSS, up to 0.17 nA; section 3);
  an open code or trim pin reads its default (codes 0, QT = 01); PDR may be tied to VSS for an
  on-chip photodiode (section 2).
- No logic; every pin is a static level or an analog node.

```
          photodiode (30 nA ambient + signal, 2 pF)
  PDR o--+--|<|--+------------------------------ IN = node A ---- C1m (3.66 pF MIM) -- VMID
         |       |                                    |
   [hyad_pdr]    +-> gmF in+          gmF in- = VMID  +<-- gmF minus leg, gmS minus leg
   conveyor      |                                    |
     |           |   hyad_vdta: gmF --(B leg)--> node B ---- C2 (11.5 pF MIM) -- VMID
     |           |              gmS in+ = B, in- = VMID
     |           |   copies (+ legs): gmF -> BP, HP ; gmS -> LP, LPX, HP
     +--(-Ib)----+-------------------------------------------> HP (sum at the pin)
  IBIAS o--> hyad_dac (gmF, QT lowers)  hyad_dac x2 (gmS, QT raises): tails, cascode bias,
  F3..F0, QT1 QT0: static levels         each with a replica of the input pair on VMID
  hyad_mid: VMID (both DACs, both capacitors, both stages' in-), an NMOS diode stack fed by a
  poly resistor from VDD, bypassed to VSS (9.6 pF); hyad_pins: the code and trim pins' pulls
```

In voltages from VMID, with Ib the current that the photodiode branch delivers into node A:

| quantity | equation |
|---|---|
| node A | s C1 vA = Ib - gmF vA - gmS vB - s Cx (vMID - vPDR) |
| node B | s C2 vB = gmF vA |
| D(s) | s^2 + (gmF/C1) s + gmF gmS / (C1 C2) |
| BP = gmF vA | (gmF/C1) s / D |
| LP = gmS vB | gmF gmS / (C1 C2) / D |
| HP | -(Ib - BP - LP), the current in C1 less Cpd |
| f0, Q | f0 = sqrt(gmF gmS / (C1 C2)) / 2 pi; Q = sqrt(gmS C1 / (gmF C2)) |

C1 = Cpd + C1m + wiring = 5.76 pF; C2 = 11.5 pF = 2 C1, since gmS runs at twice gmF's bias to
carry the ambient; Cx = Cpd + wiring is the part of C1 that does not return to VMID.

## 2. Pins

The top cell's pins, in port order. The misuse column is from the misuse runs (`make misuse` at
commit 200af52, 2026-12-25, tt, ss and ff; docs/misuse.md), ranges over the three corners.

| pin | type | function | under misuse |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | no misuse run |
| VSS | supply | ground | no misuse run |
| IBIAS | current input | master bias, 100 nA into the pin (a 50 nA stack in each DAC); the pin sits at 0.36 V at tt, 0.50 V at ss and 0.19 V at ff (operating point of the `resp` deck that the CI run of d0bd3a0 built) | open: the filter is dead (BP gain under 0.013), supply 1.28 to 2.15 uA; reconnected, back within 1 dB in 125 to 167 us |
| IN | analog | node A, the photodiode's cathode; carries C1 | ambient 300 nA (ten times the specified 30 nA): LP saturates at -246 to -284 nA and loses the tone, BP gain 0.58 to 0.66, power unchanged; back within 1 dB 104 us after the ambient returns to 30 nA |
| PDR | analog | the photodiode's anode return, the conveyor's input (0.19 to 0.30 V, `pdr_rin` at 16c274f, design notes 73; it follows VMID in band) | open with the anode at VSS: LP and BP work, HP is invalid (-30 to -37 nA DC). Tied to VSS (an on-chip photodiode's anode on the substrate): the conveyor takes no more than its own bias, 4.35 to 7.29 uW in all (limit 10), LP and BP keep working, HP is invalid (-64 to -70 nA DC); released, back within 1 dB in 42 us |
| LP | current output | lowpass, DC gain 1, sourced current positive; holds the ambient (-30 nA by design; -12 to -49 nA under mismatch at tt, section 8) | held at 0.55 V in every run; open or shorted not run |
| BP | current output | bandpass, peak gain 1 | as LP |
| HP | current output | highpass, gain -(C1 - Cpd)/C1 | as LP; with PDR tied to VSS it sinks 64 to 70 nA (the conveyor's HP unit and the core's HP legs) |
| LPX | current output | a second copy of LP | as LP |
| F3, F2, F1, F0 | static level | f0 code, F3 the MSB; high = unit on; each pulled down by about 6 nA (hyad_pins) | open: reads 0 at every corner (the pin sits under 0.5 mV); F3 open at mid code gives code 0 (f0 12.8 to 14.1 kHz), F2 to F0 open at mid code leave f0 unchanged. Driven to VDD, each pull draws 5 to 8 nA |
| QT1, QT0 | static level | Q trim: 00, 01 (nominal), 10, 11 give Q about 0.92, 1.00, 1.09, 1.19 of nominal; QT1 pulled down, QT0 pulled up by about 6 nA (hyad_pins) | open: QT1 reads 0 and QT0 reads 1, so an open trim is 01, the nominal Q (f0 and Q unchanged at mid code). Driven to the other rail, each pull draws 5 to 8 nA |

## 3. Operating conditions

Every figure of section 4 holds over these conditions at the codes that section 4 names for its
row, at the three corners of the sign-off (tt at 1.2 V and 27 C; ss at 1.08 V and 0 C with the
passives at their worst case; ff at 1.32 V and 70 C with the passives at their best case), the
rows marked so at 0 and 70 C at each.

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD - VSS | 1.08 | 1.2 | 1.32 | V | stretch rows at 1.0 V |
| temperature | 0 | 27 | 70 | C | |
| IBIAS, into the pin | | 100 | | nA | source impedance 1 GOhm or more, 1 pF, the capacitance returned to VDD (a PMOS source on the same supply), as the benches have it; the psr figure holds with it. A source whose capacitance returns to VSS gives more ripple at BP: 0.115 / 0.143 / 0.103 nA at tt / ss / ff, 0.170 nA at ss 70 C (scratch runs, design notes 123), still under the row's 0.5 nA |
| photodiode capacitance Cpd | | 2 | | pF | part of C1: f0 scales with sqrt(1/C1) |
| ambient photocurrent, DC | 0 | 30 | 30 | nA | carried by gmS and LP; larger values: section 2 |
| signal photocurrent, peak at f0 | | | 20 | % of IB,F | the condition of the thd, thd_1pct and thd_1v0 rows, judged at mid code and at the lowest code whose f0 is at least 20 kHz (at code 0 THD exceeds 3%, section 4); about 52 nA at mid code, tt (IB,F 262 nA in the model bench, docs/model.md section 5) |
| LP, BP, HP, LPX pin voltage | 0.3 | 0.55 | VDD - 0.28 | V | held by the next stage; the load row sweeps BP 0.3 to 0.8 V |
| F3..F0, QT1, QT0 | VSS | | VDD | V | static levels; the benches drive them through 10 kOhm |

## 4. Electrical characteristics

This table is generated from the values.csv of one `signoff run signoff/hyad.toml` (the run it
names) by datasheet/characteristics.py: every row of the configuration with its worst value over the
corners (least margin), at the corners and temperatures that the row names and at the codes that its
bench takes. The thd, thd_1pct and thd_1v0 rows are at mid code and at the lowest code whose f0 is
at least 20 kHz. At code 0, below the tuning band (f0 10.75 to 16.12 kHz over the corners,
tuning_low), no row judges THD, and it exceeds 3% at each corner: 3.11 / 3.11 / 3.03% at tt / ss /
ff (2.95 to 3.23% over both temperature ends), and 2.97 to 3.26% at 1.0 V, worst at ff, 0 C (scratch
runs of the thd bench at code 0, design notes 123; pending thd-code0). The model reads 2.96 / 3.02 /
2.77% there (Hyad model, section 5, `make model-thd` at ae6d13c). The function_tt row compares LP,
BP and HP with their transfer functions at mid code from 2 to 200 kHz wherever the ideal response is
above -20 dB, with f0 and Q fitted to a unity bandpass. At code 0 the same comparison reads 0.72 dB
at tt, and 1.15 and 2.38 dB at ss and ff, where no row judges it (the resp bench's tf_err_c00_db, CI
run of fd405d9, 2026-12-26). The load row is at mid code. The psr row holds with the IBIAS source's
1 pF returned to VDD (section 3). "Whole macro, extracted" is the drawn macro's extraction
(capacitance), flat: every block, the filter capacitors and the wiring between them as drawn
(section 6); a block row ("hyad_mid alone, extracted") runs on its block's own extraction; noise
figures are .noise estimates. The model row holds the Python model (section 7) against that macro.
Stretch rows are printed and gate nothing. The channel hyad4's rows (ch_...) are in their own table,
section 10.2. In the run named below (`make datasheet`, 35 minutes) every row of the filter was met
at every corner on the whole macro and both planted faults were caught; the run ended SIGNOFF OPEN,
not PASS, for the channel's noise row alone (section 10.2, pending hyad:spec:ch_noise). The filter's
figures are those of the CI run of 833ecf2 (SIGNOFF PASS) within 0.1%, but for thd (2.224 against
2.199%, the replica's 2 Gohm shunt, design notes 112), the model (note 118) and the DAC rows (note
112).

<!-- characteristics.py begin -->
From `signoff run of d11b3f4 (make datasheet; the working tree differed from d11b3f4 in docs, README and pending text alone), 2026-12-25`; values.csv of that run, worst corner of each row (least margin).

| row | what | limit | unit | worst | where | range over corners | source | status |
|---|---|---|---|---|---|---|---|---|
| tuning_low | Tuning: lowest f0 over the 16 DAC codes | <= 20 | kHz | 16.12 | ff temp=0 | 10.75 to 16.12 | whole macro, extracted | met |
| tuning_high | Tuning: highest f0 over the 16 DAC codes | >= 50 | kHz | 58.14 | ss temp=70 | 58.14 to 88.29 | whole macro, extracted | met |
| q | Q at mid code, ratio pin nominal | 0.8 to 1.2 |  | 1.077 | ff | 1.029 to 1.077 | whole macro, extracted | met |
| load | Change of BP gain at f0 as the BP output sweeps 0.3 to 0.8 V | <= 1 | dB | 0.1429 | ff temp=70 | 0.01775 to 0.1429 | whole macro, extracted | met |
| thd | BP THD at f0, input peak 20% of the gmF bias current | <= 3 | % | 2.224 | tt | 2.173 to 2.224 | whole macro, extracted | met |
| noise | Input-referred BP noise, 1 to 200 kHz (.noise estimate) | <= 0.3 | nA | 0.2567 | ss temp=70 | 0.2239 to 0.2567 | whole macro, extracted | met |
| spread | f0 sigma/mean under mismatch, mid code, 30 fixed-seed samples | <= 0.08 |  | 0.01962 | tt, sigma/mean of 30 samples |  | whole macro, extracted | met |
| power | Supply power, mid code | <= 10 | uW | 5.399 | tt |  | whole macro, extracted | met |
| function_tt | LP, BP, HP against their transfer functions | <= 1 | dB | 0.837 | tt |  | whole macro, extracted | met |
| function | Selectivity: BP gain at 32 kHz over BP gain at 100 Hz, in a transient | >= 40 | dB | 49.87 | ss | 49.87 to 50.66 | whole macro, extracted | met |
| stability | LP overshoot for a small input step, mid code | <= 25 | % | 18.43 | ff | 16.84 to 18.43 | whole macro, extracted | met |
| startup | Settling after the supply ramps up | <= 200 | us | 131.2 | ss | 69.3 to 131.2 | whole macro, extracted | met |
| model | Model f0 against the extracted transistors, worst code | <= 5 | % | 2.297 | ff | 0.196 to 2.297 | model against the whole macro, extracted | met |
| thd_1pct | Stretch: BP THD at most 1% | <= 1 | % | 2.224 | tt | 2.173 to 2.224 | whole macro, extracted | missed (stretch) |
| tuning_low_1v0 | Stretch at 1.0 V: lowest f0 over the 16 DAC codes | <= 20 | kHz | 15.59 | ff temp=0 vdd=1.0 | 10.64 to 15.59 | whole macro, extracted | met (stretch) |
| tuning_high_1v0 | Stretch at 1.0 V: highest f0 over the 16 DAC codes | >= 50 | kHz | 56.01 | ss temp=70 vdd=1.0 | 56.01 to 85.02 | whole macro, extracted | met (stretch) |
| q_1v0 | Stretch at 1.0 V: Q at mid code, ratio pin nominal | 0.8 to 1.2 |  | 1.075 | ff vdd=1.0 | 1.028 to 1.075 | whole macro, extracted | met (stretch) |
| load_1v0 | Stretch at 1.0 V: change of BP gain at f0, BP output 0.3 to 0.8 V | <= 1 | dB | 0.3895 | ss temp=70 vdd=1.0 | 0.1325 to 0.3895 | whole macro, extracted | met (stretch) |
| thd_1v0 | Stretch at 1.0 V: BP THD at f0, input peak 20% of the gmF bias | <= 3 | % | 2.223 | tt vdd=1.0 | 2.167 to 2.223 | whole macro, extracted | met (stretch) |
| noise_1v0 | Stretch at 1.0 V: input-referred BP noise, 1 to 200 kHz | <= 0.3 | nA | 0.2532 | ss temp=70 vdd=1.0 | 0.2211 to 0.2532 | whole macro, extracted | met (stretch) |
| spread_1v0 | Stretch at 1.0 V: f0 sigma/mean under mismatch, 30 samples | <= 0.08 |  | 0.01962 | tt vdd=1.0, sigma/mean of 30 samples |  | whole macro, extracted | met (stretch) |
| power_1v0 | Stretch at 1.0 V: supply power, mid code | <= 10 | uW | 4.202 | tt vdd=1.0 |  | whole macro, extracted | met (stretch) |
| mid_noise | VMID noise density, worst over 1 to 200 kHz, hyad_mid alone | <= 55 | nV/rtHz | 37.54 | ss | 36.7 to 37.54 | hyad_mid alone, extracted | met |
| pdr_rin | Conveyor input resistance at 200 kHz, 90 nA photocurrent, hyad_pdr alone | <= 140 | kohm | 120.5 | ff | 105.1 to 120.5 | hyad_pdr alone, extracted | met |
| dac_range | DAC code range, tail current at code 15 over code 0, hyad_dac alone | 5 to 6.5 |  | 5.836 | ss temp=0 | 5.664 to 5.836 | hyad_dac alone, extracted | met |
| dac_step | DAC worst step against the mean step, codes 0 to 15, hyad_dac alone | <= 25 | % | 2.509 | ff temp=70 | 1.213 to 2.509 | hyad_dac alone, extracted | met |
| q_every_code_min | Lowest Q over the 16 codes, ratio pin nominal | >= 0.8 |  | 0.895 | ss temp=0 | 0.895 to 0.947 | whole macro, extracted | met |
| q_every_code_max | Highest Q over the 16 codes, ratio pin nominal | <= 1.2 |  | 1.118 | ff temp=0 | 1.056 to 1.118 | whole macro, extracted | met |
| qt00_ratio | Q(QT = 00) / Q(QT = 01), planned 0.90 | 0.85 to 0.96 |  | 0.9306 | ff temp=70 | 0.913 to 0.9306 | whole macro, extracted | met |
| qt10_ratio | Q(QT = 10) / Q(QT = 01), planned 1.11 | 1.04 to 1.16 |  | 1.08 | ff temp=70 | 1.08 to 1.096 | whole macro, extracted | met |
| qt11_ratio | Q(QT = 11) / Q(QT = 01), planned 1.22 | 1.1 to 1.3 |  | 1.164 | ff temp=70 | 1.164 to 1.202 | whole macro, extracted | met |
| hp_dc | HP DC current with the 30 nA ambient, mid code | -10 to 10 | nA | -7.595 | ff | -7.595 to -0.5744 | whole macro, extracted | met |
| lp_dc | LP DC current with the 30 nA ambient (-30 nA by design), mid code | -40 to -20 | nA | -36.61 | ff | -36.61 to -30.16 | whole macro, extracted | met |
| psr | BP current for 10 mV of supply ripple at 32 kHz, mid code | <= 0.5 | nA | 0.1051 | ss | 0.05273 to 0.1051 | whole macro, extracted | met |
| pdr_gnd | Supply plus HP-pin power with PDR tied to VSS, mid code | <= 10 | uW | 7.246 | ff | 4.321 to 7.246 | whole macro, extracted | met |
| pins_f0 | f0 with any code or trim pin open against it driven to its default, codes 0 and 15 | <= 2 | % | 0.03196 | ff | 0.000253 to 0.03196 | whole macro, extracted | met |
| pins_q | Q with QT1 or QT0 open against nominal (QT = 01), codes 0 and 15 | <= 2 | % | 0.02482 | ff | 0.000113 to 0.02482 | whole macro, extracted | met |
| pins_pull | Current from a code or trim pin held against its pull | <= 20 | nA | 8.14 | ff temp=70 | 5.288 to 8.14 | whole macro, extracted | met |
<!-- characteristics.py end -->

## 5. Typical curves

The curves below are drawn by datasheet/plots.py (`make datasheet`) from the same signoff run as
section 4, except the distortion curve, which is the model's (`make model-thd`). Each names its
run in its corner.

The LP, BP and HP responses over the input current at mid code and at code 0 (tt, QT = 01):

![responses](plots/response.png)

f0 against the code at QT = 01, at each corner's two temperatures; the shaded band is the
specified 20 to 50 kHz, which every corner covers:

![tuning](plots/tuning.png)

Q at mid code against the trim pins QT1 QT0:

![Q trim](plots/qtrim.png)

BP distortion at f0 against the input's peak, from the model's large-signal node equations on
the transistors' transfer curves (tt, ss, ff; codes 0, 8, 15):

![THD](model_thd.png)

BP's output noise current density (.noise estimate) at mid code and at the code nearest 50 kHz,
tt and ss at 70 C:

![noise](plots/noise.png)

The five largest contributors at the noise row's worst point, ss at 70 C, code 12 (the code
nearest 50 kHz; 0.258 nA in all), integrated 1 to 200 kHz and referred to the input, from `signoff
sim signoff/hyad.toml noise --corner ss` at commit d6e4eba, 2026-12-25 (the noise bench's post
script lists them; the extracted core's devices are numbered, named here from the extracted
netlist). The signoff run of 200af52 lists the same five, in the same order, within 0.001 nA
(0.257 nA in all):

| rank | device | what it is | nA rms | share of power |
|---|---|---|---|---|
| 1 | xdut.xv.x40 | gmF's PMOS diode load, in+ side (XMPL1) | 0.068 | 6.9% |
| 2 | xdut.xv.x107 | gmF's BP leg, PMOS mirror output (XMPO2) | 0.068 | 6.9% |
| 3 | xdut.xv.x82 | gmF's NMOS diode load, in+ side (XMNL1) | 0.061 | 5.7% |
| 4 | xdut.xv.x70 | gmF's BP leg, NMOS mirror output (XMNO2) | 0.058 | 5.0% |
| 5 | xdut.xv.x9 | gmF's PMOS tail, upper unit (XMPTA) | 0.050 | 3.8% |

VMID and the two filter nodes after a 10 us supply ramp at code 0, the least current:

![start-up](plots/startup.png)

## 6. Layout

The whole macro is drawn: `make layout` runs each block's own gdstk script (the kit's device and
MIM PCells through KLayout; layout/hyadlay.py holds the shared layers, vias, tie ring and port
label), then layout/hyad.py, which places the blocks in one row on a routing channel, lays the
filter capacitors over them, wires the nets between blocks and writes the GDS and the LEF abstract
(build/gds/hyad.gds, build/lef/hyad.lef; neither is committed). Every row of section 4 simulates
this macro's extraction (capacitance only), flat; the block rows (mid_noise, pdr_rin, dac_range,
dac_step) simulate their block's own extraction.

Floor plan, bottom up: the macro's pins on Metal3 at its bottom edge; a channel of one Metal4 track
a net that joins blocks, each block port dropping onto its track on Metal3 from the block's bottom
edge; the blocks in one row (left to right: pin defaults, gmF's DAC, the VDTA core, gmS's DAC, the
mid-rail, the conveyor), each in its own tie rings and wired inside on Metal1 to Metal3; the MIM
capacitors over the blocks (Metal5 bottom plate, TopMetal1 top plate), each plate reaching its
net's track by a Metal5 strap straight down into the channel. C2 and Cb are two units each (one
MIM device is at most 5625 um2, MIM.g), C1m one; the DACs' and the conveyor's own MIMs lie over
their blocks.

Matching, by block: the core as before (each stage four bands: PMOS mirrors over their cascodes,
the PMOS pair ABBA with end dummies on its own well, the tails side by side, the NMOS pair ABBA
with dummies and the NMOS cascodes over their mirrors; gmS is gmF at twice the units); each DAC
with its master's units and the ratio units in one NMOS array, the code units and PL's in one PMOS
array, interleaved by weight about the array's centre, dummy rows at both ends (design notes 85
to 89, 100 to 102); the conveyor's twelve sink units as six pairs of facing rows with the
reference and HP units in the middle and its twelve source units in three rows about the
reference, dummies at the ends (notes 90 to 94); the mid-rail's twenty diode units as one finger
row each in two columns and its feed resistor as eight straight rhigh segments (notes 95 to 97);
the five pull-down stacks and the pull-up's sink in one row between dummy stacks (note 98).

| block | cell | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| macro | hyad | 503.6 x 148.8 | 74939 (aim 50000: missed, section 9) | 5264 |
| pin defaults | hyad_pins | 27.0 x 40.5 | 1096 | 65 |
| gmF's DAC | hyad_dac | 82.5 x 96.7 | 7978 | 856 |
| VDTA core | hyad_vdta | 73.9 x 119.7 | 8844 | 463 |
| gmS's DAC | hyad_dac2 | 124.5 x 101.2 | 12599 | 1425 |
| mid-rail | hyad_mid | 106.5 x 70.8 | 7541 | 679 |
| conveyor | hyad_pdr | 74.2 x 129.1 | 9576 | 895 |

Sizes from `make layout`, areas and wiring from `signoff run signoff/hyad_vdta.toml` (drc, lvs,
pex), both at commit a3250a5; the macro's wiring includes its blocks'. Every cell passes the kit's
DRC and LVS there, and the project's LU.b and wide-metal scripts give no marker on any of them
(tests/test_rules.py).

Pins (LEF abstract: each a Metal3 rectangle 0.3 x 1.0 um at the bottom edge, y = 0 to 1 um; x of
its centre from the macro's lower left corner; obstructions over the rest of every metal layer):

| pin | x (um) | use | pin | x (um) | use |
|---|---|---|---|---|---|
| QT0 | 10.2 | trim, input | IN | 286.2 | input current, node A |
| QT1 | 43.8 | trim, input | LPX | 321.0 | output current |
| F0 | 79.2 | code, input | IBIAS | 355.2 | bias current, input |
| F1 | 113.4 | code, input | VSS | 390.0 | ground |
| F2 | 148.2 | code, input | VDD | 425.4 | supply |
| F3 | 183.0 | code, input | HP | 459.0 | output current |
| LP | 217.2 | output current | PDR | 493.8 | photodiode return |
| BP | 252.0 | output current | | | |

![hyad layout](hyad_layout.png)

The VDTA core alone (`make layout-png` draws both pictures):

![hyad_vdta layout](hyad_vdta_layout.png)

## 7. The model

The Python model (`model/`, its page docs/model.md) is the node equations of section 1 on the
blocks' measured behaviour: the core's admittances with its DACs, each stage's gm(Iout) at the
DC point with the 30 nA ambient, the copies' tracking, the legs' output conductances, VMID's
impedance through Cx, the conveyor's input admittance, each leg's DC offset and the noise in
parts (the stages' differential and common parts, each leg's own, VMID, the conveyor). Its
parameters come from block decks run at the same corner by the command bench `model`, which
also simulates the whole filter at codes 0, 8 and 15.

The model against the whole macro (the command bench `model` in the signoff run of d11b3f4,
2026-12-25), worst over the three codes; the macro's own wiring at IN, B and VMID (76, 122 and
301 fF) is read from its extraction, less its blocks' own:

| corner | f0 error (row: at most 5%) | Q error | noise error |
|---|---|---|---|
| tt | 0.54% | 0.72% | 0.62% |
| ss | 0.20% | 0.42% | 0.59% |
| ff | 2.30% | 0.64% | 1.12% |

In the CI run of 833ecf2 it read 1.84 / 2.26 / 1.83% in f0, when the model's conveyor port held
VMID as AC ground; it now carries PDR following VMID (0.85 V/V in band at tt, design notes 118).
The ff figure, at code 0, is not traced; the 2% aim on f0 is missed there (section 9). The
channel's model (docs/model.md, section 8) reads the channel's centre within 0.57 / 0.23 /
1.76% and its peak gain within 0.27 / 0.30 / 0.38% (tt / ss / ff, same run; row ch_model).
Earlier, the model read f0 high at hot corners with fast NMOS, most at code 0 (design notes,
failure 46). Its records over every code and QT at the ten crossings are in
docs/model.md (`make model-sweep` at commit 976908a): f0 within 1.41% of the extracted filter at
every crossing on the circuit of that commit, at most 1.4% from the `tune` bench's f0 range
there; not rerun on this build.

## 8. Application notes

**Photodiode hookup.** Connect the photodiode's cathode to IN and its anode to PDR. The conveyor
holds PDR at 0.19 to 0.30 V (`pdr_rin` at tt, ss, ff, commit 16c274f) and makes it follow VMID
in band (design notes 73), so the photodiode
sits reverse biased by VMID - PDR, supply ripple and VMID's noise mostly do not drive its
capacitance, and HP gets the input current's share. Cpd is part of C1 = Cpd + C1m + wiring: f0
scales as 1/sqrt(C1), and the design is centred on 2 pF. An on-chip photodiode's anode is the
substrate: then tie PDR to VSS (or leave it open). LP and BP work unchanged, HP is invalid, and the
conveyor draws no more than its own bias (section 2; pdr_gnd row, section 4).

**Ambient.** LP carries the ambient as its DC (-30 nA for 30 nA in by design; -30.2 to -36.6 nA at
mid code over the corners, row lp_dc, section 4); HP's DC is -0.6 to -7.6 nA (row hp_dc, section 4)
and BP's -0.07 to -0.10 nA (resp bench printing BP's DC, scratch run, design notes 123). These DC
figures are without mismatch. Over the 30 fixed mismatch seeds at tt, mid code, LP's DC spans -49.2
to -11.6 nA (sigma 9.0), HP's -34.5 to +23.9 nA (sigma 13.0) and BP's -6.8 to +6.2 nA (sigma 3.7)
(the spread bench with an operating point added, scratch run, design notes 123): an ambient reading
taken from LP carries that offset. Up to the specified 30 nA the filter holds its rows; at 300 nA LP
saturates and BP's gain falls to 0.58 to 0.66, and it recovers within 104 us of the ambient's return
(misuse run at 200af52, section 2).

**Bias.** IBIAS takes 100 nA from a high-impedance source (1 GOhm or more), whose capacitance
returns to VDD for the psr figure (section 3). gm is IB/(4 n UT) in weak inversion, so with a
constant IBIAS f0 falls about 18% from 0 to 70 C at a fixed code (section 5, f0 against the code):
pick the code for the temperature, or feed IBIAS from a current proportional to absolute
temperature.

**Code pins.** F3..F0 set f0 in 16 steps: K = 3 always-on units plus 1, 2, 4, 8 switched ones,
so the tail current moves 6 to 1 and f0 about 5.4 to 1 over the codes (section 5). Drive every code
and trim pin to VSS or VDD (the benches drive them through 10 kOhm). An open pin is pulled to its
default by about 6 nA (hyad_pins): F3..F0 and QT1 read 0, QT0 reads 1; driven against its pull a
pin draws 5.3 to 8.2 nA (pins_pull row, section 4). With IBIAS open the pulls are off and open pins float.

**Trim pins.** QT1 QT0 move gmS and gmF in opposite directions by one unit in ten, so Q moves by
about 9% a step at nearly constant f0 (qtXX_ratio rows, section 4); 01 is nominal.

**Outputs.** Hold each output between 0.3 V and VDD - 0.28 V; over that range the BP gain at f0
changes by under 1 dB (load row, mid code). The outputs source positive current; hold an unused
output in the same range (an open or shorted output was not run).

## 9. What is not met

Everything not met or not built stands in signoff/pending, which CI prints. In plain words:

- **The stretch row of 1% THD** is missed (2.17 to 2.22% at 20% of IB,F, at mid code and at the
  lowest code whose f0 is at least 20 kHz, section 4). Three attempts on the pairs' linearity are
  recorded (design notes 76 to 81); the best, degenerated pairs, reads 0.53 to 0.79% on the
  schematic but is not taken: its core is not drawn, it lowers the gain of HP's transfer function
  above f0 from 0.65 to 0.41, and several rows were not run on it. Every 1.0 V stretch row is met
  at the codes its bench takes, thd_1v0 at mid code and at the lowest code whose f0 is at least
  20 kHz. At code 0, below the tuning band, which no row judges, THD exceeds 3%: 3.03 to
  3.11% at the three corners, 3.26% at 1.0 V, ff, 0 C (section 4; pending thd-code0).
- **Aims missed, with their rows met**: supply 5.40 uW against an aim of 5 uW (row 10 uW; the conveyor draws 0.48 to 0.50 uA against its 0.4 uA budget); input noise 0.257 nA at ss 70 C against an aim of 0.25 nA (row 0.3 nA); the model's f0 within 2.30% at ff against its 2% aim (row 5%; 0.20 to 0.54% at tt and ss); VMID's own ripple 10.6 to 15.8% of the supply's against the plan's 3% (the psr row, 0.5 nA, is met at 0.05 to 0.11 nA because PDR follows VMID); the macro's area, 0.075 mm2
  against 0.05 mm2 (section 6; the channel hyad4 0.0896 mm2); CI's time against 30 minutes:
  40.7 minutes for `.ci/run` on a clean clone of 833ecf2, 39 on one of 2cfc200 (before the
  channel), the final tree's in the README (pending ci-30min).
- **The core's locked Q row under the drawn cells' configuration** is refused by signoff once the
  flat macro is listed ("the row is about hyad_vdta, and bench resp holds only hyad"): a 'tool:'
  row in pending. The same figure on the whole macro is the locked row q of the filter's
  configuration, met at every corner (section 4); that configuration therefore ends SIGNOFF OPEN,
  not PASS.
- **The project's own LU.b and wide-metal scripts run in the tests, not under signoff**, whose
  analog configurations take no own rule decks; they give no marker on any drawn cell or the
  macro.
- **The channel hyad4's noise row** is missed: 0.321 nA at ss 70 C at the code nearest 50 kHz
  against 0.3 nA (0.270 to 0.321 over the corners and temperatures; section 10.2). Five attempts
  are recorded (design notes 115); stage 2 at half its current meets it on the schematic (0.26
  nA; 0.28 with its gmF alone halved) but starts in 237 to 239 us at ss against the start-up
  row's 200, so neither is taken.
- **At the crossings** (`make crossings` on the drawn macro, docs/crossings.md) every row of the blocks' shortest benches holds, and function_tt, a row that the specification judges at tt alone, reads 1.022 dB at ff with the MIM at wcs, 1.32 V and 70 C (pending cross-function-tt).

## 10. The fourth-order channel hyad4

`hyad4` (cells/hyad4.spice) is Hyad's filter with a second stage on the same code bus: stage 1's
bandpass feeds a second VDTA core, which takes its tails and cascode gates from stage 1's DACs
and its signal ground from the same VMID (architecture 7.6). The channel's bandpass is fourth
order: 40 dB a decade on each side of its centre, against 20 for hyad's BP. Stage 2 has no
conveyor and no HP output (review T2); its node A2 carries a MIM of its own to VMID in place of
the photodiode, sized so that the channel's centre sits on stage 1's f0 (design notes 113, 114).

```
  PDR, IN o-- stage 1 = hyad (DACs, core, conveyor, mid-rail, pin pulls) --+-- LP  (stage 1's LP)
  F3..F0, QT1 QT0                                                         +-- BP1 (stage 1's BP)
                       stage 1's BP --> A2: stage 2 core, C1m2 6.27 pF, C2 12.7 pF -- BP (channel)
                       stage 2's tails and cascodes on stage 1's DAC gates; VMID shared
```

### 10.1 Pins

| pin | type | function |
|---|---|---|
| VDD, VSS, IBIAS, IN, PDR | as hyad's (section 2) | one photodiode, one bias, one supply for both stages |
| LP | current output | stage 1's lowpass, DC gain 1: it carries the ambient photocurrent (-Iamb at DC by design), for an ambient-light reading beside the LED channel; mismatch moves LP's DC by up to 19 nA at tt (-49.2 to -11.6 nA for 30 nA over 30 seeds on hyad's extraction, section 8), and the reading with it |
| BP | current output | the channel's bandpass, fourth order, peak gain 1.10 to 1.13 (section 10.2) |
| BP1 | current output | stage 1's bandpass (its second gmF copy, which hyad sums into HP): a second-order output that settles faster, and stage 1's own f0 |
| F3..F0, QT1, QT0 | static level | as hyad's, for both stages: the code moves both stages' f0 together; QT trims both stages' Q |

Why these outputs: the channel's BP is the sensor's signal; LP keeps hyad's ambient reading, which a
proximity sensor uses to judge the ambient light beside the LED tone; BP1 gives stage 1 alone.
Stage 1's HP is not pinned (the channel needs none) and stage 2 has no conveyor, so it has no HP
(T2). The copies with no pin (stage 1's gmS HP copy and LPX, stage 2's LP, LPX and both HP copies)
end on VSS inside the cell: each leg's PMOS side sources its quiescent current into VSS, as a held
output would draw it, and no signal current enters VMID. Hold LP, BP and BP1 between 0.3 V and
VDD - 0.28 V, as hyad's outputs (an open or shorted output was not run on the channel).
Misuse: the channel's supply, bias, input, code and trim pins reach the same blocks as hyad's
(the DACs, the conveyor, the pin pulls), so section 2's results are expected to hold; the misuse
runs (`make misuse`) were made on hyad, not on hyad4.

### 10.2 Characteristics

Every row on hyad4's extraction (its layout, `make layout`), at every corner, from the channel's
benches (`ch_resp`, `ch_noise`, `ch_sel`, `ch_startup`) and the model bench. The centre frequency
is the peak of |BP/Iin|; stage 1's f0 is the bandpass fit of BP1, as hyad's f0.

<!-- characteristics.py channel begin -->
From `signoff run of d11b3f4 (make datasheet; the working tree differed from d11b3f4 in docs, README and pending text alone), 2026-12-25`; values.csv of that run, worst corner of each row (least margin).

| row | what | limit | unit | worst | where | range over corners | source | status |
|---|---|---|---|---|---|---|---|---|
| ch_gain | Channel: BP peak gain, mid code | 0.8 to 1.2 |  | 1.131 | ff | 1.11 to 1.131 | channel hyad4, extracted | met |
| ch_f0_match | Channel: centre frequency against stage 1's f0, worst of codes 0, 8, 15 | <= 5 | % | 3.801 | ff | 1.759 to 3.801 | channel hyad4, extracted | met |
| ch_tuning_low | Channel: centre frequency at code 0 | <= 20 | kHz | 16.4 | ff temp=0 | 10.69 to 16.4 | channel hyad4, extracted | met |
| ch_tuning_high | Channel: centre frequency at code 15 | >= 50 | kHz | 58.3 | ss temp=70 | 58.3 to 91.03 | channel hyad4, extracted | met |
| ch_sel | Channel: BP gain at 32 kHz over BP gain at 100 Hz, AC, code 4 | >= 80 | dB | 98.96 | ss | 98.96 to 101.7 | channel hyad4, extracted | met |
| ch_bp_dc | Channel: BP DC current with the 30 nA ambient, mid code | -10 to 10 | nA | -0.08418 | ff | -0.08418 to -0.06855 | channel hyad4, extracted | met |
| ch_power | Channel: supply power, mid code | <= 10 | uW | 7.208 | tt |  | channel hyad4, extracted | met |
| ch_function | Channel: BP gain at 32 kHz over BP gain at 100 Hz, in a transient, code 4 | >= 60 | dB | 98.71 | ss | 98.71 to 102.1 | channel hyad4, extracted | met |
| ch_noise | Channel: input-referred BP noise, 1 to 200 kHz, over the peak gain (.noise estimate) | <= 0.3 | nA | 0.3209 | ss temp=70 | 0.2698 to 0.3209 | channel hyad4, extracted | missed |
| ch_startup | Channel: settling after the supply ramps up, code 0 | <= 200 | us | 170.8 | ss | 122.3 to 170.8 | channel hyad4, extracted | met |
| ch_model | Channel: model centre frequency against the extracted channel, worst of codes 0, 8, 15 | <= 5 | % | 1.755 | ff | 0.2277 to 1.755 | model against the channel hyad4, extracted | met |
<!-- characteristics.py channel end -->

In that run every channel row but the noise row was met at every corner. The noise row is missed
at 70 C at the code nearest 50 kHz: 0.321 nA at ss and 0.309 at tt against 0.3 (0.25 to 0.29 at
mid code). Stage 2's gmF gives about 37% of the noise power: its BP copy's own devices reach the
output over the whole band, with no filter after them, and the DACs' tail gate lines, which
both stages share, about 23% (design notes 115, with the five attempts; pending
hyad:spec:ch_noise). At tt the channel draws 7.21 uW at mid code, against 5.40 uW for hyad and
10.5 uW for two whole filters (review T3). Stage 2's tails balance as stage 1's: BP's DC is -0.07
to -0.08 nA (ch_bp_dc). The ambient compresses stage 1's gmS and not stage 2's, so at code 0 stage
1's Q is about 0.9 and stage 2's about 1.0, and the channel's centre sits 1.3 to 3.8% above stage
1's f0 at code 0 (design notes 113).

### 10.3 Response

![channel response](plots/channel.png)

The channel's BP (solid) and stage 1's BP1 (dotted) over the input current, at codes 0, 8 and
15, tt.

### 10.4 Layout

![hyad4 layout](hyad4_layout.png)

hyad's floor plan with the second core XV2 right of stage 1's core, its C1m over it and its two
C2 units over the gmS DAC's free part (layout/hyad4.py): 580.5 x 154.3 um = 0.0896 mm2 (`make
layout` at d11b3f4), every pin on Metal3 at the bottom edge, LEF in build/lef/hyad4.lef.
