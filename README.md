# Hyad

Hyad is a tunable current-mode bandpass filter for optical proximity sensor chips, on IHP SG13G2
LV devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C), drawing about 5.2 uW (the power row below). It takes a photodiode's
current at its input node, passes an LED tone modulated near 32 kHz and rejects ambient light and
100 Hz lamp flicker. The filter is one voltage differencing transconductance amplifier (VDTA,
after "Single VDTA-based Current-mode Electronically-tunable Multifunction Filter", Satansup and
Tangsrirat, 2013) with two MIM capacitors returned to the mid-rail; both transconductors are
Arbel-Goldminz complementary pairs in weak inversion. Low-voltage cascode output copies of both
transconductors deliver lowpass, bandpass and highpass as high-impedance currents that can drive a
following stage (LP, BP, HP, and a second LP copy, LPX); a common-gate conveyor returns the
photodiode's anode so that HP needs no further active stage. Two 4-bit mirror DACs step f0 over
about 5.4 to 1 at constant Q (12 to 66 kHz at tt and 70 C, 15 to 81 kHz at tt and 0 C), and a
static ratio pin trims Q. The VDTA core is drawn (`layout/hyad_vdta.py`, 74 x 120 um); the DACs,
conveyor and mid-rail are schematics.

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

Node equations (architecture section 1): sC1 vA = Iin - gmF vA - gmS vB - sCx (vMID - vPDR),
sC2 vB = gmF vA, with C1 = Cpd + C1m + wiring = 5.76 pF, C2 = 2 C1 (gmS runs at twice gmF's bias
so that it carries the ambient with room), and Cx = Cpd + wiring the part of C1 that does not
return to VMID. BP = (w0/Q) s / D peaks at 1, LP = w0^2/D has DC gain 1, HP = -(C1-Cpd)/C1 s^2/D.

## Results

Every whole-filter figure is on the drawn core's extraction (capacitance; the DAC, conveyor and
mid-rail on their schematics), from `signoff run signoff/hyad.toml` as `.ci/run` ran it on a clean
clone of commit 0592ec8, 2026-12-25 (the whole sign-off: corners tt 1.2 V 27 C, ss 1.08 V 0 C with passives wcs,
ff 1.32 V 70 C with passives bcs; the marked rows at 0 and 70 C at each corner), unless the row
names another run. The block rows (mid_noise, pdr_rin) are on the blocks' schematics. Noise is a
.noise estimate.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| tuning_low | lowest f0 <= 20 kHz, every QT (0 and 70 C) | 17.2 kHz | ff, 0 C | extracted core | met |
| tuning_high | highest f0 >= 50 kHz, every QT (0 and 70 C) | 57.3 kHz | ss, 70 C | extracted core | met |
| q | 0.8 to 1.2 at mid code, QT = 01 | 1.09 (1.04 to 1.09) | ff | extracted core | met |
| load | BP gain change < 1 dB, BP at 0.3 to 0.8 V into 1/gmF (0 and 70 C) | 0.187 dB | ff, 70 C | extracted core | met |
| thd | <= 3% at 20% of IB,F peak, mid and lowest >= 20 kHz code | 2.37% | ff | extracted core | met (stretch 1%: missed) |
| noise | <= 0.3 nA rms, 1 to 200 kHz, input-referred (0 and 70 C) | 0.253 nA | ss, 70 C | extracted core | met |
| spread | f0 sigma/mean <= 8%, 30 fixed seeds | 1.88% | tt | extracted core | met |
| power | <= 10 uW, mid code, typical | 5.25 uW | tt | extracted core | met |
| function_tt | LP, BP, HP within 1 dB of their transfer functions, 2 to 200 kHz | 0.79 dB | tt | extracted core | met |
| function | BP at 32 kHz over BP at 100 Hz >= 40 dB, in a transient | 50.2 dB | ss | extracted core | met |
| stability | LP step overshoot <= 25% | 19.3% | ff | extracted core | met |
| startup | settled <= 200 us after a 10 us supply ramp, code 0 | 140 us | ss | extracted core | met |
| model | model f0 within 5% of the extracted filter | none |  |  | not built (pending) |
| hp_dc (own, S4) | HP DC within ±10 nA, 30 nA ambient, mid code | -6.7 nA | ff | extracted core | met |
| lp_dc (own, S4) | LP DC within -30 ±10 nA, 30 nA ambient, mid code | -37.8 nA | ff | extracted core | met |
| psr (own, S2) | BP <= 2 nA for 10 mV of supply ripple at 32 kHz, mid code | 1.42 nA | ss | extracted core | met (aim 1 nA: missed) |
| mid_noise (own, R3) | VMID <= 55 nV/rtHz, 1 to 200 kHz, hyad_mid alone | 47.5 nV/rtHz | ss | schematic | met |
| pdr_rin (own, R6) | conveyor Rin <= 140 kohm at 200 kHz, 90 nA trough | 108 kohm | ff | schematic | met |
| q_every_code (own) | Q 0.8 to 1.2 at every code (0 and 70 C) | 0.91 to 1.12 | ss 0 C / ff 0 C | extracted core | met |
| qtXX_ratio (own, R9) | Q(QT)/Q(01) bands around 0.90, 1.11, 1.22 | 0.91-0.93, 1.08-1.10, 1.16-1.20 | all | extracted core | met |

Stretch rows at 1.0 V (printed, not gating): tuning_low_1v0 16.2 kHz, tuning_high_1v0 54.5 kHz,
q_1v0 1.08, load_1v0 0.39 dB, thd_1v0 2.18%, noise_1v0 0.257 nA, spread_1v0 2.1%, power_1v0
4.2 uW: all met; thd_1pct (1% at 1.2 V) is missed at 2.37%.

The drawn core, `signoff run signoff/hyad_vdta.toml` in the same CI run: DRC with no marker, LVS
match (64 devices after parallel units merge, 18 ports), 463 fF of wiring, 8844 um2
(73.9 x 119.7 um), and Q on the extracted core 1.04 to 1.09 at the three corners (limit 0.8 to 1.2). signoff holds
that Q as its item q/schematic and leaves the row q open, since the DAC, conveyor and mid-rail
are not drawn (pending: hyad_vdta:spec:q); the architecture draws the core alone.
Its layout is `docs/hyad_vdta_layout.png` (`make layout-png`).

![hyad_vdta layout](docs/hyad_vdta_layout.png)

Largest noise contributors (R4), integrated 1 to 200 kHz and referred to the input, at the worst
point of the noise row, ss at 70 C, code 12 (the code nearest 50 kHz), from `signoff sim
signoff/hyad.toml noise --corner ss` on the same circuit (`benches/post/noise.py`'s list; the
extracted core's devices are numbered, named here from the extracted netlist):

| rank | device | what it is | nA rms | share of power |
|---|---|---|---|---|
| 1 | xdut.xv.x107 | gmF's BP leg, PMOS mirror output (XMPO2) | 0.067 | 7.0% |
| 2 | xdut.xv.x40 | gmF's PMOS diode load, in+ side (XMPL1) | 0.066 | 6.8% |
| 3 | xdut.xv.x82 | gmF's NMOS diode load, in+ side (XMNL1) | 0.060 | 5.6% |
| 4 | xdut.xv.x70 | gmF's BP leg, NMOS mirror output (XMNO2) | 0.057 | 5.1% |
| 5 | xdut.xv.x9 | gmF's PMOS tail, upper unit (XMPTA) | 0.049 | 3.8% |

Crossings (review R10), `make crossings`, outside CI, run 2026-12-25: every row met at the ten crossings except hyad_mid's noise at ss, 1.08 V, 70 C (58.1 nV/rtHz against 55; pending: crossings-mid-noise); HP's DC -6.7 to +0.6 nA, LP's DC -37.8 to -29.5 nA, tuning 15.5 kHz or lower to 57.3 kHz or higher, power at most 6.9 uW. The table and its run are in
`docs/crossings.md`.

What is not met or not built yet stands in `signoff/pending`, which CI prints; the design history,
each failure's cause and fix and the attempts at missed rows are in `docs/design-notes.md`; the
plan's review findings and how each is shown are in `docs/design-review.md`.

## Commands

- `make` is the main job: it draws the core (`make layout`, into `build/gds/`), characterises the
  filter at typical, every bench at tt on the extracted core (spread over its 30 fixed seeds), and
  prints the table (`build/signoff/typical/spec/table.md`).
- `make test` passes the tests: it draws the core, runs the tests (`python3 -m pytest -q tests`:
  the measurement scripts, the device-range test, the own layout rules), the whole sign-off of both
  configurations (`signoff run signoff/hyad.toml`, then `signoff run signoff/hyad_vdta.toml`) and
  prints the list of open items (`signoff/pending`).
- Outside CI: `make crossings` (about 30 minutes: the shortest bench of each block at the corners
  of `benches/crossings.toml`, then `docs/crossings.md` generated from the runs), `make layout-png`
  (the layout picture), `make sizing` (the kit's devices swept into gm/ID tables, `sizing/gmid.py`,
  tables under `build/sizing/`).

`.ci/run` installs what the project uses (make, and the Python packages numpy, pytest, gdstk and
klayout) and calls `make test`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`), with ngspice,
KLayout, Magic and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list, and is not a sign-off.

## Files

- `cells/`: one block a file, hand-written SPICE: `hyad` (top), `hyad_vdta` (core: both stages
  and their legs), `hyad_dac` (used twice), `hyad_pdr` (conveyor), `hyad_mid` (mid-rail).
- `layout/hyad_vdta.py`: the core's layout script (gdstk and the kit's PCells); `layout/plot.py`:
  its picture. `rules/`: the project's own KLayout scripts for the specification's kit rules LU.b
  and wide-metal spacing.
- `benches/`: plain ngspice decks sharing `fixture.inc`; `benches/post/`: the measurement scripts;
  `benches/crossings.toml` and `benches/crossings/`: the crossings' corners, runner and document
  generator.
- `signoff/hyad.toml`: the configuration (whole filter, extracted core); `signoff/hyad_vdta.toml`:
  the drawn core (kind analog); `signoff/*.limits.toml`: the locked limits, exact copies;
  `signoff/pending`: open items.
- `sizing/`: the gm/ID sizing script. `tests/`: the tests; `tests/cases/`: their inputs;
  `tests/faults/`: the planted faults (patches that signoff applies to a copy).
- `docs/`: design notes, the review table, the crossings' results, the layout picture.
