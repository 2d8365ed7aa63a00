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
- BP peak gain 1, LP DC gain 1 (LP carries the ambient), HP gain -(C1 - Cpd)/C1, about -0.65.
- 30 nA of ambient photocurrent carried at full Q; 5.2 µW at 1.2 V, mid code (section 4).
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
  hyad_mid: VMID (both DACs, both capacitors, both stages' in-), bypassed to VSS (9.6 pF)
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
commit 976908a, 2026-12-25, tt, ss and ff; docs/misuse.md), ranges over the three corners.

| pin | type | function | under misuse |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | no misuse run |
| VSS | supply | ground | no misuse run |
| IBIAS | current input | master bias, 100 nA into the pin (a 50 nA stack in each DAC); the pin sits at 0.36 V at tt, 0.50 V at ss and 0.19 V at ff (operating point of the `resp` deck that the CI run of d0bd3a0 built) | open: the filter is dead (BP gain under 0.004), supply 0.57 to 1.98 uA; reconnected, back within 1 dB in 125 to 146 us |
| IN | analog | node A, the photodiode's cathode; carries C1 | ambient 300 nA (ten times the specified 30 nA): LP saturates at -248 to -291 nA and loses the tone, BP gain 0.58 to 0.68, power unchanged; back within 1 dB 104 to 125 us after the ambient returns to 30 nA |
| PDR | analog | the photodiode's anode return, the conveyor's input (about 0.2 V) | open with the anode at VSS: LP and BP work, HP is invalid (-30 to -36 nA DC). Never tie PDR to VSS: 23 to 105 uA then flow from HP's load into HP (19.7 to 61.7 uW in all, a failure listed in section 9); LP and BP keep working and recover within 42 us after release |
| LP | current output | lowpass, DC gain 1, sourced current positive; holds the ambient (-30 nA) | held at 0.55 V in every run; open or shorted not run |
| BP | current output | bandpass, peak gain 1 | as LP |
| HP | current output | highpass, gain -(C1 - Cpd)/C1 | as LP; with PDR tied to VSS it sinks the conveyor's current (above) |
| LPX | current output | a second copy of LP | as LP |
| F3, F2, F1, F0 | static level | f0 code, F3 the MSB; high = unit on | F3 floating (mid code): gate leakage holds it at 0.46 to 0.74 V; f0 unchanged at tt and ff, 37.5 against 46.9 kHz at ss. F2 to F0 floating not run. Drive every code pin |
| QT1, QT0 | static level | Q trim: 00, 01 (nominal), 10, 11 give Q about 0.92, 1.00, 1.09, 1.19 of nominal | floating not run; drive both |

## 3. Operating conditions

Every figure of section 4 holds over these conditions, at the three corners of the sign-off (tt at
1.2 V and 27 C; ss at 1.08 V and 0 C with the passives at their worst case; ff at 1.32 V and 70 C
with the passives at their best case), the rows marked so at 0 and 70 C at each.

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD - VSS | 1.08 | 1.2 | 1.32 | V | stretch rows at 1.0 V |
| temperature | 0 | 27 | 70 | C | |
| IBIAS, into the pin | | 100 | | nA | source impedance 1 GOhm or more, 1 pF |
| photodiode capacitance Cpd | | 2 | | pF | part of C1: f0 scales with sqrt(1/C1) |
| ambient photocurrent, DC | 0 | 30 | 30 | nA | carried by gmS and LP; larger values: section 2 |
| signal photocurrent, peak at f0 | | | 20 | % of IB,F | the THD row's condition; about 52 nA at mid code, tt (IB,F 262 nA in the model bench, docs/model.md section 5) |
| LP, BP, HP, LPX pin voltage | 0.3 | 0.55 | VDD - 0.28 | V | held by the next stage; the load row sweeps BP 0.3 to 0.8 V |
| F3..F0, QT1, QT0 | VSS | | VDD | V | static levels; the benches drive them through 10 kOhm |

## 4. Electrical characteristics

This table is generated from the values.csv of one `signoff run signoff/hyad.toml` (the run it
names) by datasheet/characteristics.py: every row of the configuration with its worst value over
the corners (least margin), at the corners and temperatures that the row names. "Whole filter,
core extracted" is the filter with the drawn core's extraction (capacitance) and the DAC,
conveyor and mid-rail on their schematics; noise figures are .noise estimates. The model row
holds the Python model (section 7) against that filter. Stretch rows are printed and gate
nothing. In the run named below, the whole filter's sign-off ended SIGNOFF PASS: every binding
row met at every corner.

<!-- characteristics.py begin -->
From `CI run (.ci/run on a clean clone) of c16fad8, 2026-12-25`; values.csv of that run, worst corner of each row (least margin).

| row | what | limit | unit | worst | where | range over corners | source | status |
|---|---|---|---|---|---|---|---|---|
| tuning_low | Tuning: lowest f0 over the 16 DAC codes | <= 20 | kHz | 17.03 | ff temp=0 | 10.84 to 17.03 | whole filter, core extracted | met |
| tuning_high | Tuning: highest f0 over the 16 DAC codes | >= 50 | kHz | 57.88 | ss temp=70 | 57.88 to 90.65 | whole filter, core extracted | met |
| q | Q at mid code, ratio pin nominal | 0.8 to 1.2 |  | 1.076 | ff | 1.032 to 1.076 | whole filter, core extracted | met |
| load | Change of BP gain at f0 as the BP output sweeps 0.3 to 0.8 V | <= 1 | dB | 0.142 | ff temp=70 | 0.01792 to 0.142 | whole filter, core extracted | met |
| thd | BP THD at f0, input peak 20% of the gmF bias current | <= 3 | % | 2.157 | ss | 2.086 to 2.157 | whole filter, core extracted | met |
| noise | Input-referred BP noise, 1 to 200 kHz (.noise estimate) | <= 0.3 | nA | 0.258 | ss temp=70 | 0.2272 to 0.258 | whole filter, core extracted | met |
| spread | f0 sigma/mean under mismatch, mid code, 30 fixed-seed samples | <= 0.08 |  | 0.01916 | tt, sigma/mean of 30 samples |  | whole filter, core extracted | met |
| power | Supply power, mid code | <= 10 | uW | 5.232 | tt |  | whole filter, core extracted | met |
| function_tt | LP, BP, HP against their transfer functions | <= 1 | dB | 0.7772 | tt |  | whole filter, core extracted | met |
| function | Selectivity: BP gain at 32 kHz over BP gain at 100 Hz, in a transient | >= 40 | dB | 49.97 | ss | 49.97 to 50.95 | whole filter, core extracted | met |
| stability | LP overshoot for a small input step, mid code | <= 25 | % | 18.47 | ff | 17.23 to 18.47 | whole filter, core extracted | met |
| startup | Settling after the supply ramps up | <= 200 | us | 163.4 | ss | 99.37 to 163.4 | whole filter, core extracted | met |
| model | Model f0 against the extracted transistors, worst code | <= 5 | % | 1.23 | ff | 0.02862 to 1.23 | model against the extracted core | met |
| thd_1pct | Stretch: BP THD at most 1% | <= 1 | % | 2.157 | ss | 2.086 to 2.157 | whole filter, core extracted | missed (stretch) |
| tuning_low_1v0 | Stretch at 1.0 V: lowest f0 over the 16 DAC codes | <= 20 | kHz | 16.07 | ff temp=0 vdd=1.0 | 10.66 to 16.07 | whole filter, core extracted | met (stretch) |
| tuning_high_1v0 | Stretch at 1.0 V: highest f0 over the 16 DAC codes | >= 50 | kHz | 55.64 | ss temp=70 vdd=1.0 | 55.64 to 86.51 | whole filter, core extracted | met (stretch) |
| q_1v0 | Stretch at 1.0 V: Q at mid code, ratio pin nominal | 0.8 to 1.2 |  | 1.067 | ff vdd=1.0 | 1.03 to 1.067 | whole filter, core extracted | met (stretch) |
| load_1v0 | Stretch at 1.0 V: change of BP gain at f0, BP output 0.3 to 0.8 V | <= 1 | dB | 0.3935 | ss temp=70 vdd=1.0 | 0.1452 to 0.3935 | whole filter, core extracted | met (stretch) |
| thd_1v0 | Stretch at 1.0 V: BP THD at f0, input peak 20% of the gmF bias | <= 3 | % | 2.165 | ss vdd=1.0 | 2.093 to 2.165 | whole filter, core extracted | met (stretch) |
| noise_1v0 | Stretch at 1.0 V: input-referred BP noise, 1 to 200 kHz | <= 0.3 | nA | 0.2546 | ss temp=70 vdd=1.0 | 0.2233 to 0.2546 | whole filter, core extracted | met (stretch) |
| spread_1v0 | Stretch at 1.0 V: f0 sigma/mean under mismatch, 30 samples | <= 0.08 |  | 0.01936 | tt vdd=1.0, sigma/mean of 30 samples |  | whole filter, core extracted | met (stretch) |
| power_1v0 | Stretch at 1.0 V: supply power, mid code | <= 10 | uW | 3.771 | tt vdd=1.0 |  | whole filter, core extracted | met (stretch) |
| mid_noise | VMID noise density, worst over 1 to 200 kHz, hyad_mid alone | <= 55 | nV/rtHz | 43.17 | ss | 39.88 to 43.17 | hyad_mid alone, schematic | met |
| pdr_rin | Conveyor input resistance at 200 kHz, 90 nA photocurrent, hyad_pdr alone | <= 140 | kohm | 116.2 | ff | 100.8 to 116.2 | hyad_pdr alone, schematic | met |
| q_every_code_min | Lowest Q over the 16 codes, ratio pin nominal | >= 0.8 |  | 0.9051 | ss temp=0 | 0.9051 to 0.952 | whole filter, core extracted | met |
| q_every_code_max | Highest Q over the 16 codes, ratio pin nominal | <= 1.2 |  | 1.11 | ff temp=0 | 1.054 to 1.11 | whole filter, core extracted | met |
| qt00_ratio | Q(QT = 00) / Q(QT = 01), planned 0.90 | 0.85 to 0.96 |  | 0.9304 | ff temp=70 | 0.9131 to 0.9304 | whole filter, core extracted | met |
| qt10_ratio | Q(QT = 10) / Q(QT = 01), planned 1.11 | 1.04 to 1.16 |  | 1.08 | ff temp=70 | 1.08 to 1.096 | whole filter, core extracted | met |
| qt11_ratio | Q(QT = 11) / Q(QT = 01), planned 1.22 | 1.1 to 1.3 |  | 1.163 | ff temp=70 | 1.163 to 1.202 | whole filter, core extracted | met |
| hp_dc | HP DC current with the 30 nA ambient, mid code | -10 to 10 | nA | -6.415 | ff | -6.415 to -0.01175 | whole filter, core extracted | met |
| lp_dc | LP DC current with the 30 nA ambient (-30 nA by design), mid code | -40 to -20 | nA | -36.57 | ff | -36.57 to -29.69 | whole filter, core extracted | met |
| psr | BP current for 10 mV of supply ripple at 32 kHz, mid code | <= 2 | nA | 1.745 | ss | 1.525 to 1.745 | whole filter, core extracted | met |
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
netlist):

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

The VDTA core, `hyad_vdta`, is drawn by layout/hyad_vdta.py (gdstk, with the kit's device
PCells); the DAC, the conveyor and the mid-rail are not drawn. Each stage is four bands in their
own tie rings: the PMOS mirrors over their cascodes, the PMOS pair ABBA with a dummy at each end
on its own well (tied to its sources), the two tails side by side, and the NMOS pair (ABBA,
dummies) with the NMOS cascodes over their mirrors. gmS is gmF drawn at twice the units.

| item | figure | run |
|---|---|---|
| area | 73.9 x 119.7 um = 8844 um2 (aim 0.01 mm2) | `make layout` |
| devices | 116 drawn, 64 after LVS merges parallel units; 18 ports | `signoff run signoff/hyad_vdta.toml`, CI run of c16fad8 |
| DRC | no marker; the kit rules LU.b and wide-metal spacing also by the project's own scripts | same, and tests/test_rules.py |
| extraction | capacitance only, 463 fF of wiring; every row of section 4 runs on it | same |

![hyad_vdta layout](hyad_vdta_layout.png)

## 7. The model

The Python model (`model/`, its page docs/model.md) is the node equations of section 1 on the
blocks' measured behaviour: the core's admittances with its DACs, each stage's gm(Iout) at the
DC point with the 30 nA ambient, the copies' tracking, the legs' output conductances, VMID's
impedance through Cx, the conveyor's input admittance, each leg's DC offset and the noise in
parts (the stages' differential and common parts, each leg's own, VMID, the conveyor). Its
parameters come from block decks run at the same corner by the command bench `model`, which
also simulates the whole filter at codes 0, 8 and 15.

The model against the whole filter (`make model-thd` at commit 1d2553c, 2026-12-25; the CI run
of c16fad8 reads the same figures), worst over the three codes:

| corner | f0 error (row: at most 5%) | Q error | noise error |
|---|---|---|---|
| tt | 0.03% | 0.19% | 0.40% |
| ss | 0.09% | 0.29% | 0.30% |
| ff | 1.23% | 1.22% | 0.55% |

The model reads f0 high at hot corners with fast NMOS, most at code 0; the cause is not found
(design notes, failure 46). Its records over every code and QT at the ten crossings are in
docs/model.md (`make model-sweep` at commit 976908a): f0 within 1.41% of the extracted filter at
every crossing, at most 1.4% from the `tune` bench's f0 range there.

## 8. Application notes

**Photodiode hookup.** Connect the photodiode's cathode to IN and its anode to PDR. The conveyor
holds PDR at 0.18 to 0.26 V (`pdr_rin`, CI run of c16fad8), so the photodiode sits reverse biased by VMID - PDR (0.32 V at tt, 0.21 V at ss, 0.45 V at
ff: operating point of the `resp` deck that the CI run of d0bd3a0 built), and HP
gets the input current's share. Cpd is part of C1 = Cpd + C1m + wiring: f0 scales as
1/sqrt(C1), and the design is centred on 2 pF. If the anode must go to VSS, leave PDR open: LP
and BP work unchanged and HP is invalid. Never tie PDR to VSS (section 2).

**Ambient.** LP carries the ambient as its DC (-30 nA for 30 nA in); HP's and BP's DC stay
within 10 nA of 0. Up to the specified 30 nA the filter holds its rows; at 300 nA LP saturates
and BP loses a third of its gain, and it recovers within 104 to 125 us of the ambient's return
(misuse run, section 2).

**Bias.** IBIAS takes 100 nA from a high-impedance source (1 GOhm or more). gm is IB/(4 n UT) in
weak inversion, so with a constant IBIAS f0 falls about 18% from 0 to 70 C at a fixed code
(section 5, f0 against the code): pick
the code for the temperature, or feed IBIAS from a current proportional to absolute temperature.

**Code pins.** F3..F0 set f0 in 16 steps: K = 3 always-on units plus 1, 2, 4, 8 switched ones,
so the tail current moves 6 to 1 and f0 about 5.4 to 1 over the codes (section 5). Drive every code
and trim pin to VSS or VDD (the benches drive them through 10 kOhm): a floating pin sits where
gate leakage puts it, which at ss reads as neither level.

**Trim pins.** QT1 QT0 move gmS and gmF in opposite directions by one unit in ten, so Q moves by
about 9% a step at nearly constant f0 (qtXX_ratio rows, section 4); 01 is nominal.

**Outputs.** Hold each output between 0.3 V and VDD - 0.28 V; over that range the BP gain at f0
changes by under 1 dB. The outputs source positive current; hold an unused output in the same
range (an open or shorted output was not run).

## 9. What is not met

Everything not met or not built stands in signoff/pending, which CI prints. In plain words:

- **PDR tied to VSS draws 19.7 to 61.7 uW**, from the load of HP: a misuse failure, not mended.
  The mend is to take HP from an internal node by a further folded copy, so the conveyor's
  common-gate device can draw no more than its sink's current.
- **The core's Q row under its own configuration stays open**: kind analog judges a row only once
  every block is drawn, and the DAC, the conveyor and the mid-rail are not; Q on the extracted
  core is met at every corner.
- **The project's own LU.b and wide-metal scripts run in the tests, not under signoff**, whose
  analog configurations take no own rule decks.
- **The stretch row of 1% THD** is missed (2.1 to 2.2% at 20% of IB,F, section 4); every 1.0 V
  stretch row is met.
- **Two aims of the architecture's budget are missed**, though their rows are met: the supply is
  5.2 uW against an aim of 5 uW (row: 10 uW), and 10 mV of supply ripple at 32 kHz gives up to
  1.7 nA at BP against an aim below the 0.3 nA noise (row: 2 nA); the ripple enters through Cpd,
  whose return, PDR, does not follow VMID.
- The crossings' margin on the mid-rail is thin: its noise reads up to 53.2 nV/rtHz at ss,
  1.08 V, 70 C against 55 (`make crossings` at 976908a, docs/crossings.md, where every row of
  the five benches is met at all ten crossings).
