# Hyad

Hyad is a tunable current-mode bandpass filter for optical proximity sensor chips, on IHP SG13G2
LV devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C), drawing about 5 uW. It takes a photodiode's
current at its input node, passes an LED tone modulated near 32 kHz and rejects ambient light and
100 Hz lamp flicker. The filter is one voltage differencing transconductance amplifier (VDTA,
after "Single VDTA-based Current-mode Electronically-tunable Multifunction Filter", Satansup and
Tangsrirat, 2013) with two grounded MIM capacitors; both transconductors are Arbel-Goldminz
complementary pairs in weak inversion. Low-voltage cascode output copies of both transconductors
deliver lowpass, bandpass and highpass as high-impedance currents that can drive a following
stage (LP, BP, HP, and a second LP copy, LPX); a common-gate conveyor returns the photodiode's
anode so that HP needs no further active stage. Two 4-bit mirror DACs step f0 from about 15 to
65 kHz at constant Q, and a static ratio pin trims Q.

```
          photodiode (30 nA ambient + signal, 2 pF)
  PDR o--+--|<|--+------------------------------ IN = node A ---- C1m (5 pF MIM) -- VSS
         |       |                                    |
   [hyad_pdr]    +-> gmF in+          gmF in- = VMID  +<-- gmF minus leg, gmS minus leg
   conveyor      |                                    |
     |           |   hyad_vdta: gmF --(B leg)--> node B ---- C2 (14.2 pF MIM) -- VSS
     |           |              gmS in+ = B, in- = VMID
     |           |   copies (+ legs): gmF -> BP, HP ; gmS -> LP, LPX, HP
     +--(-Ib)----+-------------------------------------------> HP (sum at the pin)
  IBIAS o--> hyad_dac (gmF, QT lowers)  hyad_dac x2 (gmS, QT raises): tails, cascode bias
  F3..F0, QT1 QT0: static levels on switch gates      hyad_mid: VMID, bypassed
```

Node equations (architecture section 1): sC1 vA = Iin - gmF vA - gmS vB, sC2 vB = gmF vA, with
C1 = Cpd + C1m + wiring and C2 = 2 C1 (gmS runs at twice gmF's bias so that it carries the ambient
with room). BP = (w0/Q) s / D peaks at 1, LP = w0^2/D has DC gain 1, HP = -(C1-Cpd)/C1 s^2/D.

## Results

Every figure is from the schematic (no block is drawn yet), from `signoff run signoff/hyad.toml`
of 2026-12-24 (the whole sign-off that CI makes: corners tt 1.2 V 27 C, ss 1.08 V 0 C with
passives wcs, ff 1.32 V 70 C with passives bcs; the marked rows at 0 and 70 C at each corner),
unless the row names another run. Noise is a .noise estimate.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
RESULTS_TABLE

Largest noise contributors (R4), integrated 1 to 200 kHz and referred to the input, at the code
nearest 50 kHz, tt 70 C (`signoff sim signoff/hyad.toml noise --corner tt`, post-script
`benches/post/noise.py`):

NOISE_TABLE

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
