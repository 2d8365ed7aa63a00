# Hyad

Hyad is a tunable current-mode bandpass filter for optical proximity sensor chips, on IHP SG13G2
LV devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C), drawing about 5.5 uW (the power row below). It takes a photodiode's
current at its input node, passes an LED tone modulated near 32 kHz and rejects ambient light and
100 Hz lamp flicker. The filter is one voltage differencing transconductance amplifier (VDTA,
after "Single VDTA-based Current-mode Electronically-tunable Multifunction Filter", Satansup and
Tangsrirat, 2013) with two grounded MIM capacitors; both transconductors are Arbel-Goldminz
complementary pairs in weak inversion. Low-voltage cascode output copies of both transconductors
deliver lowpass, bandpass and highpass as high-impedance currents that can drive a following
stage (LP, BP, HP, and a second LP copy, LPX); a common-gate conveyor returns the photodiode's
anode so that HP needs no further active stage. Two 4-bit mirror DACs step f0 over about 4.2 to 1 at
constant Q (14 to 58 kHz at tt and 70 C, 17 to 72 kHz at tt and 0 C, `signoff run`), and a static
ratio pin trims Q.

```
          photodiode (30 nA ambient + signal, 2 pF)
  PDR o--+--|<|--+------------------------------ IN = node A ---- C1m (4.75 pF MIM) -- VSS
         |       |                                    |
   [hyad_pdr]    +-> gmF in+          gmF in- = VMID  +<-- gmF minus leg, gmS minus leg
   conveyor      |                                    |
     |           |   hyad_vdta: gmF --(B leg)--> node B ---- C2 (13.7 pF MIM) -- VSS
     |           |              gmS in+ = B, in- = VMID
     |           |   copies (+ legs): gmF -> BP, HP ; gmS -> LP, LPX, HP
     +--(-Ib)----+-------------------------------------------> HP (sum at the pin)
  IBIAS o--> hyad_dac (gmF, QT lowers)  hyad_dac x2 (gmS, QT raises): tails, cascode bias
  F3..F0, QT1 QT0: static levels on switch gates      hyad_mid: VMID, bypassed (9.6 pF)
```

Node equations (architecture section 1): sC1 vA = Iin - gmF vA - gmS vB, sC2 vB = gmF vA, with
C1 = Cpd + C1m + wiring and C2 = 2 C1 (gmS runs at twice gmF's bias so that it carries the ambient
with room). BP = (w0/Q) s / D peaks at 1, LP = w0^2/D has DC gain 1, HP = -(C1-Cpd)/C1 s^2/D.

## Results

Every figure is from the schematic (no block is drawn yet), from `signoff run signoff/hyad.toml`
as `.ci/run` ran it on a clean clone of commit 5fb27ab, 2026-12-24 (the whole sign-off: corners tt 1.2 V 27 C, ss 1.08 V 0 C with
passives wcs, ff 1.32 V 70 C with passives bcs; the marked rows at 0 and 70 C at each corner),
unless the row names another run. Noise is a .noise estimate.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| tuning_low | f0 over codes covers 20 kHz (lowest f0 <= 20 kHz), every QT | 19.5 kHz | ff, 0 C | met |
| tuning_high | highest f0 >= 50 kHz, every QT | 51.0 kHz | ss, 70 C | met |
| q | 0.8 to 1.2 at mid code, QT = 01 | 1.06 (1.00 to 1.06) | ff | met |
| load | BP gain change < 1 dB, BP at 0.3 to 0.8 V into 1/gmF | 0.20 dB | ff, 70 C | met |
| thd | <= 3% at 20% of IB,F peak, mid and lowest >= 20 kHz code | 2.23% | ss | met (stretch 1%: missed) |
| noise | <= 0.3 nA rms, 1 to 200 kHz, input-referred (.noise estimate) | 0.288 nA | ff, 70 C | met |
| spread | f0 sigma/mean <= 8%, 30 fixed seeds | 1.9% | tt | met |
| power | <= 10 uW, mid code | 5.46 uW | tt | met |
| function_tt | LP, BP, HP within 1 dB of their transfer functions, 2 to 200 kHz | 0.65 dB | tt | met |
| function | BP at 32 kHz over BP at 100 Hz >= 40 dB, in a transient | 50.4 dB | ss | met |
| stability | LP step overshoot <= 25% | 18.2% | ff | met |
| startup | settled <= 200 us after a 10 us supply ramp, code 0 | 317 us (tt), 293 (ss), 293 (ff) | tt | missed (pending) |
| model | model f0 within 5% of the extracted filter | none |  | not built (pending) |
| mid_noise (own, R3) | VMID <= 55 nV/rtHz, 1 to 200 kHz, hyad_mid alone | 47.5 nV/rtHz | ss | met |
| pdr_rin (own, R6) | conveyor Rin <= 140 kohm at 200 kHz, 90 nA trough | 108 kohm | ff | met |
| q_every_code (own) | Q 0.8 to 1.2 at every code | 0.91 to 1.08 | ss 0 C / ff 0 C | met |
| qtXX_ratio (own, R9) | Q(QT)/Q(01) bands around 0.90, 1.11, 1.22 | 0.91-0.93, 1.08-1.10, 1.17-1.20 | all | met |

Largest noise contributors (R4), integrated 1 to 200 kHz and referred to the input, at the code
nearest 50 kHz, tt at 70 C, from the third whole run of the session (same netlists and noise bench as the CI run; `benches/post/noise.py`'s list):

| rank | device | what it is | nA rms | share of power |
|---|---|---|---|---|
| 1 | xdut.xv.xf.xmpl1 | gmF's PMOS diode load, in+ side | 0.070 | 6.7% |
| 2 | xdut.xv.xf.xmpo2 | gmF's BP leg, PMOS mirror output | 0.069 | 6.5% |
| 3 | xdut.xv.xf.xmpt | gmF's PMOS tail | 0.065 | 5.8% |
| 4 | xdut.xdf.xtp | gmF DAC's TP diode (the PMOS tail's reference) | 0.064 | 5.6% |
| 5 | xdut.xv.xf.xmnl1 | gmF's NMOS diode load, in+ side | 0.063 | 5.4% |

The PMOS tail path (3 and 4) is not correlated with the NMOS tail, so its noise does not cancel
in a leg (R4); total 0.270 nA at this point, code 12.

What is not met or not built yet stands in `signoff/pending`, which CI prints; the design history,
each failure's cause and fix and the attempts at missed rows are in `docs/design-notes.md`; the
plan's review findings and how each is shown are in `docs/design-review.md`.

## Commands

- `make` is the main job: it characterises the filter at typical, every bench at tt (spread over
  its 30 fixed seeds), and prints the table (`build/signoff/typical/spec/table.md`).
- `make test` passes the tests: the measurement scripts' tests (`python3 -m pytest -q tests`), the
  whole sign-off (`signoff run signoff/hyad.toml`) and the list of open items (`signoff/pending`).
- `make sizing` sweeps the kit's devices into gm/ID tables and prints the sizes
  (`sizing/gmid.py`, tables under `build/sizing/`).

`.ci/run` installs what the project uses and calls `make test`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`), with ngspice
and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, and is not a
sign-off.

## Files

- `cells/`: one block a file, hand-written SPICE: `hyad` (top), `hyad_vdta` (core: both stages
  and their legs), `hyad_dac` (used twice), `hyad_pdr` (conveyor), `hyad_mid` (mid-rail).
- `benches/`: plain ngspice decks sharing `fixture.inc`; `benches/post/`: the measurement scripts.
- `signoff/hyad.toml`: the configuration (kind models); `signoff/hyad.limits.toml`: the locked
  limits, an exact copy; `signoff/pending`: open items.
- `sizing/`: the gm/ID sizing script. `tests/`: tests of the scripts; `tests/cases/`: their inputs.
