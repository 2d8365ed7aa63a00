# Hyad

Hyad is a tunable current-mode bandpass filter for optical proximity sensor chips, on IHP SG13G2
LV devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C), drawing about 5.4 uW (datasheet, section 4). It takes a photodiode's
current at its input node, passes an LED tone modulated near 32 kHz and rejects ambient light and
100 Hz lamp flicker. The filter is one voltage differencing transconductance amplifier (VDTA,
after "Single VDTA-based Current-mode Electronically-tunable Multifunction Filter", Satansup and
Tangsrirat, 2013) with two MIM capacitors returned to the mid-rail; both transconductors are
Arbel-Goldminz complementary pairs in weak inversion. Low-voltage cascode output copies of both
transconductors deliver lowpass, bandpass and highpass as high-impedance currents that can drive a
following stage (LP, BP, HP, and a second LP copy, LPX); a common-gate conveyor returns the
photodiode's anode so that HP needs no further active stage. Two 4-bit mirror DACs step f0 over
about 5.4 to 1 at constant Q (12 to 65 kHz at tt and 70 C, 15 to 80 kHz at tt and 0 C, in the signoff run of 200af52), and a
static ratio pin trims Q. The whole macro is drawn: each block by its own short script in
`layout/`, the top by `layout/hyad.py` with its LEF abstract, 504 x 149 um (0.075 mm2, `make layout` at
a3250a5); every row
simulates the whole macro's extraction.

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

Node equations (architecture section 1): sC1 vA = Iin - gmF vA - gmS vB - sCx (vMID - vPDR),
sC2 vB = gmF vA, with C1 = Cpd + C1m + wiring = 5.76 pF, C2 = 2 C1 (gmS runs at twice gmF's bias
so that it carries the ambient with room), and Cx = Cpd + wiring the part of C1 that does not
return to VMID. BP = (w0/Q) s / D peaks at 1, LP = w0^2/D has DC gain 1, HP = -(C1-Cpd)/C1 s^2/D.

## Results

The datasheet (`docs/datasheet.md`) holds the figures: its section 2 gives every pin and what
each does when misused, section 4 every row of the specification and of the project with its
worst figure over the corners, where it comes from (the whole macro's extraction, a block's own
extraction or the model) and the run that made it, section 5 the typical curves, section 6 the
layout (size, area by block, pins), section 9, in plain words, what is not met, and section 10
the fourth-order channel hyad4. In short, at the worst corner of each row, on the whole macro's
extraction, from the signoff run of d11b3f4 (`make datasheet`, 2026-12-25): f0 tunes from 16.1 kHz
or lower to 58.1 kHz or higher (limits 20 and 50), Q 1.03 to 1.08 at mid code, 0.257 nA rms of input
noise (limit 0.3), 5.4 uW at mid code (limit 10), start-up in 131 us (limit 200), 10 mV of supply
ripple at 32 kHz giving under 0.11 nA at BP with the IBIAS source's capacitance returned to VDD
(project row 0.5 nA; up to 0.17 nA with it returned to VSS), a PDR tied to VSS drawing at most 7.3
uW in all (project row 10 uW), every open code or trim pin reading its default, and the model's f0
within 2.3% of the macro (limit 5%). The THD stretch row of 1% is missed (2.2%; three attempts
recorded, the best at 0.8% not taken); every 1.0 V stretch row is met at the codes its bench takes,
the THD rows at mid code and at the lowest code whose f0 is at least 20 kHz. At code 0, below the
tuning band, which no row judges, THD exceeds 3% (3.03 to 3.11% at the three corners, 3.26% at 1.0
V, ff, 0 C; datasheet, section 4; pending thd-code0).

The channel hyad4 (cells/hyad4.spice, layout/hyad4.py; architecture 7.6) puts a second core on
stage 1's DACs and mid-rail behind hyad's BP, for a fourth-order bandpass: on its extraction in
the same run, peak gain 1.10 to 1.13, centre within 3.8% of stage 1's f0 at codes 0, 8 and 15,
10.7 to 16.4 kHz at code 0 and 58.3 kHz or higher at code 15, at least 98.7 dB between 32 kHz
and 100 Hz in AC and in a transient, start-up in 171 us, 7.2 uW at tt, and its model's centre within 1.8%.
Its noise row is missed: 0.321 nA at ss 70 C against 0.3 (five attempts recorded, design notes
115; pending hyad:spec:ch_noise).

In that run `signoff run signoff/hyad.toml` met every binding and project row of the filter at
every corner on the whole macro and caught both planted faults, and ended SIGNOFF OPEN, not
PASS, for the channel's noise row alone. `signoff run signoff/hyad_vdta.toml`, the drawn cells,
the macro and the channel, ends SIGNOFF OPEN: DRC, LVS, extraction and the LEF check pass on all
eight cells, the block rows pass and the layout slip is caught, but signoff refuses the core's
locked Q row once the flat macro is listed (a 'tool:' row in pending; the same figure is met in
the filter's run). CI runs both; on a clean clone of 2cfc200 (the drawn macro, before the
channel) it took 39 minutes, over the 30 aimed (pending ci-30min). The pictures of the layout are
`docs/hyad_layout.png` and `docs/hyad4_layout.png` (`make layout-png`).

What is not met or not built yet stands in `signoff/pending`, which CI prints; the design history,
each failure's cause and fix and the attempts at missed rows are in `docs/design-notes.md`; the
plan's review findings and how each is shown are in `docs/design-review.md`; the misuse runs in
`docs/misuse.md`, the crossings in `docs/crossings.md` and the model's records in `docs/model.md`.

## Commands

- `make` is the main job: it draws the macro and the channel (`make layout`: every block, then
  the tops hyad and hyad4 and their LEFs, into `build/gds/` and `build/lef/`), characterises the
  filter and the channel at typical, every bench at tt on the whole macro's extraction (the
  channel's on hyad4's; spread over its 30 fixed seeds), and prints the table
  (`build/signoff/typical/spec/table.md`).
- `make test` passes the tests (about 40 minutes before the channel): it draws the macro and the channel, runs the tests (`python3 -m pytest -q tests`:
  the measurement scripts, the device-range test, the own layout rules on every drawn cell and the
  macro), the whole sign-off of both configurations (`signoff run signoff/hyad.toml`, then
  `signoff run signoff/hyad_vdta.toml`) and prints the list of open items (`signoff/pending`).
- Outside CI, each writing its results into a committed document:
  - `make crossings` (about 60 minutes): the shortest bench of each block at the corners of
    `benches/crossings.toml`, then `docs/crossings.md` generated from the runs;
  - `make misuse` (about 7 minutes): the misuse decks of `benches/misuse.toml` at tt, ss and
    ff, then `docs/misuse.md`;
  - `make model-thd`: the model bench at tt, ss and ff, then BP THD against amplitude from the
    model (`docs/model.md`, `docs/model_thd.png`);
  - `make thd-attempts` (about 25 minutes an attempt): the THD attempts of
    `benches/thd_attempts/` on scratch copies, recorded in the design notes;
  - `make model-sweep` (about 70 minutes, two corners at once): the model bench at every
    crossing corner with every code and QT fitted (`docs/model.md`, `docs/model_sweep.png`);
  - `make datasheet` (about 35 minutes; installs matplotlib if it is missing): one whole sign-off
    run of the filter and the channel, then the datasheet's curves (`docs/plots/`) and its table of electrical
    characteristics, both naming the run;
  - `make layout-png` (the pictures of the macro and of the core), `make sizing` (the kit's devices swept into gm/ID
    tables, `sizing/gmid.py`, tables under `build/sizing/`).

`.ci/run` installs what the project uses (make, and the Python packages numpy, pytest, gdstk and
klayout) and calls `make test`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`), with ngspice,
KLayout, Magic and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list, and is not a sign-off.

## Files

- `cells/`: one block a file, hand-written SPICE: `hyad` (top), `hyad4` (the fourth-order
  channel: hyad's blocks and a second core), `hyad_vdta` (core: both stages and their legs), `hyad_dac` (gmF's DAC) and `hyad_dac2` (gmS's: hyad_dac at twice the units, a
  cell of its own for the layout), `hyad_pdr` (conveyor), `hyad_mid` (mid-rail), `hyad_pins` (the
  code and trim pins' pulls).
- `layout/`: one short gdstk script a block (`hyad_vdta.py`, `hyad_dac.py` for both DACs,
  `hyad_pdr.py`, `hyad_mid.py`, `hyad_pins.py`), the top `hyad.py` (placement, capacitors, the
  nets between blocks, the LEF), the channel's top `hyad4.py` (hyad.py's build() with its own
  tables), the shared primitives `hyadlay.py` and the pictures' `plot.py`.
  `rules/`: the project's own KLayout scripts for the specification's kit rules LU.b and
  wide-metal spacing.
- `benches/`: plain ngspice decks sharing the sources of `stimulus.inc`, through `fixture.inc`
  (hyad) or `fixture4.inc` (the channel's `ch_*` decks); `benches/post/`: the measurement scripts;
  `benches/crossings.toml` and `benches/crossings/`: the crossings' corners, runner and document
  generator; `benches/misuse.toml` and `benches/misuse/`: the misuse decks, runner and table;
  `benches/simruns.py`: what those two runners and tables share (reading a `signoff sim` run).
- `signoff/hyad.toml`: the configuration (every row on the whole macro's extraction, the
  channel's rows on hyad4's);
  `signoff/hyad_vdta.toml`: the drawn cells and the macro (kind analog: DRC, LVS, extraction, the
  LEF check, the Q row on the macro and a row on each block); `signoff/*.limits.toml`: the locked limits, exact copies;
  `signoff/pending`: open items.
- `model/`: the Python model (node equations on the blocks' fitted parameters, the channel's two
  stages in cascade; `python3 -m model.report`), run by the bench `model`.
- `datasheet/`: the datasheet's generators (`plots.py`, `characteristics.py`).
- `sizing/`: the gm/ID sizing script. `tests/`: the tests; `tests/cases/`: their inputs;
  `tests/faults/`: the planted faults (patches that signoff applies to a copy).
- `docs/`: the datasheet (`datasheet.md`, its curves in `plots/`), the design notes, the review
  table, the model (`model.md`), the misuse runs (`misuse.md`), the crossings' results
  (`crossings.md`) and the pictures of the layout and the model's records.
