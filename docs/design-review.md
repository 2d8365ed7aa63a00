# Hyad design review table

One row for each serious finding of the plan's design review (R1 to R10, "Hyad plan: design
review", section "Serious findings"), one for each case of the second review of the plan, and one
for each finding of the review of the first build (S1 to S5, section "Review of the first build").
Each row names the test or run that shows it fixed and its result now. The VDTA core is drawn
(`layout/hyad_vdta.py`); every whole-filter figure below is on its extraction (capacitance), with
the DAC, conveyor and mid-rail on their schematics. `signoff run` means `signoff run
signoff/hyad.toml`, the whole sign-off that CI makes, and `signoff sim ... B --corner C` a single
bench. Figures are from the run named in each row: "CI run" is `.ci/run` on a clean clone of commit
c16fad8, 2026-12-25, with an empty HOME (`make test`: the tests, then `signoff run` of both
configurations; tt at 1.2 V and 27 C, ss at 1.08 V and 0 C with the MIM capacitors wcs, ff at
1.32 V and 70 C with them bcs, the marked rows at both 0 and 70 C); each row's figures per corner
are from that run's bench logs and values.csv. The runs outside CI (misuse, crossings, the
model's records) are named where they are used. The receiver-hardening build (architecture 7.1 to
7.4: a resistor-fed mid-rail, a filtered master gate in the DACs, a conveyor bounded with PDR tied
to VSS whose PDR follows VMID, pin defaults) was run as "the signoff run of 200af52" (`make
datasheet`: `signoff run signoff/hyad.toml` at commit 200af52, 2026-12-25, SIGNOFF PASS) and the
misuse runs at 200af52; rows that name it give its figures. Rows that still say "CI run" give the
figures of c16fad8, from the circuit before that build, and were not rerun row by row. The whole
macro is drawn since (section W): its rows name "the CI run of 833ecf2", every row on the whole
macro's extraction; the rows above that name older runs were not rerun row by row on it, and the
datasheet's section 4 holds every row's figure from that run.

## Findings R1 to R10

| | finding | shown by | result now |
|---|---|---|---|
| R1 | HP sum had the conveyor's sign reversed (60 nA DC, +7.5 dB at f0) | `resp`: hp_dc_na with the 30 nA ambient, and the phase error of HP against its signed design gain -(C1-Cpd)/C1; project row hp_dc (within ±10 nA at every corner, S4) | hp_dc_na -2.47 / -0.59 / -7.75 nA (tt / ss / ff, signoff run of 200af52; +60 nA with the sign reversed). The conveyor, now a folded cascode (design notes 70), passes the input to HP with a gain of 0.995 / 0.996 / 0.991 at 1 kHz (`pdr_rin`, signoff run of 200af52) |
| R2 | the ambient and flicker ride in gmS | gmS at twice gmF's bias with C2 = 2 C1 (design notes, "Choices"); `thd` at mid code and at the lowest code with f0 >= 20 kHz; `resp` Q at code 0; `startup` at code 0 | thd 2.15 / 2.16 / 2.09% (tt / ss / ff, worst at the lowest code with f0 >= 20 kHz; limit 3%); q_c00 0.93 / 0.90 / 0.94; start-up met (S1) (CI run). The model's gm(Iout) (docs/model.md, `make model-thd` at 1d2553c): gmS, which carries the ambient, is at 0.81 to 0.84 of its zero-input gm at code 0; the model with it agrees with the filter on f0 within 1.23% and Q within 1.22% at tt, ss, ff; its THD at 20% of IB,F is 1.3 to 1.5% at mid and top codes and 2.7 to 3.0% at code 0, below the tuning band (transistors: thd row met, 2.09 to 2.16%, CI run). In the CI run the model row reads 0.03 / 0.09 / 1.23% |
| R3 | VMID noise target too loose; its path described wrongly | `mid_noise` (hyad_mid alone, no bypass), project row mid_noise (max 55 nV/rtHz), at every corner; the noise bench's contributor list | vn_max_nv = 36.7 tt, 37.5 ss, 37.3 ff (limit 55; signoff run of 200af52), on the resistor-fed NMOS diode stack (design notes 64 to 67); 44.8 nV/rtHz at ss 1.08 V 70 C (`signoff sim ... mid_noise --corner ss --at temp=70 --at vdd=1.08` at eea1324, design notes 67). VMID reaches node A through Cpd, and PDR now follows VMID (design notes 73), so less of its noise does |
| R4 | tail and DAC noise under-counted; DAC legs at 1:2 | DAC legs 1:1 with the tails, both tails from TN (hyad_dac); the noise bench's five largest contributors (datasheet, section 5) | At ss 70 C, code 12 (the worst point), the five largest are gmF's PMOS diode load and PMOS BP-leg mirror, its NMOS diode load and BP-leg mirror (5.0 to 6.9% of power each) and gmF's PMOS tail (3.8%) (`signoff sim ... noise --corner ss` at d6e4eba, datasheet section 5); the noise row is met (R7) |
| R5 | f0 figures did not add up; tuning_high without margin | `tune` at both temperature ends of every corner, f0 per code, on the extracted core | f0_min worst 17.03 kHz (ff 0 C, limit 20), f0_max worst 57.88 kHz (ss 70 C, limit 50): both with more than 5% margin (S3) (CI run) |
| R6 | conveyor input 200 kohm cost HP and Q | `pdr_rin` (hyad_pdr alone, 90 nA trough, 200 kHz), project row pdr_rin (max 140 kohm), at every corner; function_tt on HP | rin_kohm 112 tt, 105 ss, 121 ff (signoff run of 200af52); function_tt 0.84 dB at tt (same run). The conveyor draws 0.48 / 0.47 / 0.50 uA against the 0.4 uA budget (design notes 74; pending aim-power) |
| R7 | the noise row never reached its worst case | `noise` at mid code and the code nearest 50 kHz, both temperature ends of every corner | worst 0.257 nA at ss 70 C (limit 0.3; 0.224 to 0.257 over the six points, signoff run of 200af52, extracted core); the aim of 0.25 nA is missed (pending aim-noise) |
| R8 | a grounded PDR made the conveyor sink microamps | `make misuse` (benches/misuse/, docs/misuse.md): PDR open with the anode at VSS, PDR tied to VSS then released, IBIAS open then reconnected, each code and trim pin open, an ambient step to 300 nA and back, at tt, ss, ff; project row pdr_gnd (architecture 7.2) | misuse run at 200af52 (2026-12-25): PDR tied to VSS 4.35 to 7.29 uW in all (limit 10), LP and BP keep working, back within 1 dB 42 us after release; `pdr_gnd` 4.32 to 7.25 uW (signoff run of 200af52). PDR open: LP and BP work, HP invalid (-30 to -37 nA DC). IBIAS open: filter dead, back in 125 to 167 us. Ambient 300 nA: LP saturates, BP gain 0.58 to 0.66, back in 104 us. Every open code or trim pin reads its default (T4) |
| R9 | the Q pin moved f0 and was never tuned | QT moves gmS and gmF in opposite senses (hyad_dac QDIR); `tune` fits Q and f0 at every QT; project rows qt00_ratio, qt10_ratio, qt11_ratio | Q ratios 0.913 to 0.930 / 1 / 1.080 to 1.096 / 1.163 to 1.202 over all corners and both temperature ends (planned 0.90 / 1 / 1.11 / 1.22; CI run) |
| R10 | a self-biased weak-inversion stack is exponential in supply and temperature | hyad_mid now an NMOS diode stack fed by a rhigh resistor: its current follows the resistor, not the thresholds; `mid_noise` prints imid_ua at each corner | 1.18 uA (tt), 0.77 uA (ss), 1.91 uA (ff 70 C) (signoff run of 200af52); 1.70 uA at ff 1.32 V 0 C and 1.91 uA at ff 70 C, the largest (bound 2 uA; design notes 67). The crossings were not rerun on this mid-rail (`make crossings` at 976908a gave 0.53 to 1.94 uA on the diode pair) |

## Second review of the plan (cases 1 to 3)

| | case | what was done | result now |
|---|---|---|---|
| 1 | gmS degeneration by kit resistors does not follow the DAC, so Q drifts with code | not built that way: gmS runs at twice the bias with C2 doubled, so nothing has to track; project rows q_every_code_min/max hold Q at every code (0.8 to 1.2) | Q over the 16 codes and both temperature ends: 0.905 to 1.110 over all corners (CI run) |
| 2 | the load bench held BP by an ideal source, so lost output impedance went unseen | `load` drives the next stage's input resistance at f0 (1/gmF = 570 kohm at mid code, tt) returned to 0.3 / 0.55 / 0.8 V and judges the current delivered | bp_delta_db 0.018 to 0.142 dB over all corners, worst at ff 70 C (limit 1 dB; CI run, 570 kohm) |
| 3 | the Q trim was never measured; a dead or reversed pin passed | QDIR sets each DAC's sense; `tune` fits Q at each QT; three project rows hold each ratio in a band that a reversal (~1.1 at QT = 00) or dead legs (1.0) fall out of | met at every corner (row R9 above) |

## Review of the first build (S1 to S5)

| | finding | shown by | result now |
|---|---|---|---|
| S1 | start-up missed (317 us at tt) because the filter capacitors returned to VSS | C1m and C2 return to VMID, bottom plate on VMID (cells/hyad.spice); `startup` (10 us supply ramp, code 0) at every corner, locked row startup (200 us) | settle_us 118 / 163 / 99 us (tt / ss / ff; CI run, extracted core; every node's final value within 10 mV of the operating point at full supply, else the post script fails: design notes, 56; ss slowed from 140 us by the mid-rail's larger gate area, design notes 34). The deck runs at every corner without aborting; its convergence options (abstol, rshunt) are commented in it |
| S2 | supply ripple at 32 kHz reached BP at the level of the signal (18.8 nA for 10 mV) | the same return to VMID; `psr` (10 mV of supply ripple at 32 kHz, mid code, code pins and IBIAS following the supply), project row psr, tightened to 0.5 nA (T1), at every corner | bp_psr_na 0.053 / 0.082 / 0.048 nA (tt / ss / ff; signoff run of 200af52): met, under the 0.3 nA aim (T1) |
| S3 | with the capacitors on VMID, f0 at the top code fell and tuning_high failed (49.3 kHz at ss 70 C) | DAC range widened (K = 4 always-on units to 3: range 18/3 = 6 against 19/4) and f0 recentred (C1m 4.75 to 3.66 pF, C2 13.7 to 11.5 pF); `tune` at both temperature ends of every corner on the extracted core | f0_min 17.03 kHz at ff 0 C (limit 20, aim 19), f0_max 57.88 kHz at ss 70 C (limit 50, aim 52.5) (CI run): 15% and 16% margin. The model carries Cx = Cpd + wiring to PDR and VMID's impedance (docs/model.md, section 1; a test holds that a finite VMID impedance lowers f0); with them it meets the model row: f0 within 0.03 / 0.09 / 1.23% of the filter at tt / ss / ff (CI run; the same in `make model-thd` at 1d2553c). The model's Cx term: Cpd (2 pF) and the wiring at A that returns to PDR, not VMID (docs/model.md, section 1) |
| S4 | the tails were balanced by a width trim that held at tt alone (HP DC +3.7 / -20 / +52 nA) | a replica of the input pair (gate on VMID) holds the PMOS tail's reference copy at the NMOS tail's own source voltage; VMID routed to both DACs; the 4% width offset removed; project rows hp_dc (±10 nA) and lp_dc (-30 ±10 nA) on `resp` at every corner; planted fault replica_gate_on_drain (tests/faults/circuit_replica_diode.patch, `[[fault]]` in signoff/hyad.toml, fails hp_dc) | hp_dc_na -1.68 / -0.01 / -6.42 nA, lp_dc_na -31.4 / -29.7 / -36.6 nA (tt / ss / ff; CI run). With the replica's gates on its drain (the planted fault): HP -16.9 nA at ff, so hp_dc fails; signoff's faults check caught it in the CI run and in the signoff run of 200af52 (with the mid-rail fault, M2 below: 2 of 2) |
| S5 | devices outside the kit models' stated L (to 10 um) | every device of every cell is L <= 10 um, longer channels as series stacks of separate units on one gate; `tests/test_device_range.py` reads every cell and fails on any device above 10 um | every cell passes (tests/test_device_range.py, no listed misses); the DAC's master and units, hyad_mid and hyad_pdr are series stacks of l <= 10 um units (design notes, failures 30 to 32) |

## The drawn core (architecture section 5)

| | item | shown by | result now |
|---|---|---|---|
| L1 | the core clean, matched and extracted | `signoff run signoff/hyad_vdta.toml`: drc, lvs, pex | CI run: no DRC marker, LVS match (64 devices after parallel units merge, 18 ports), 463 fF of wiring, 8844 um2 |
| L2 | Q on the extracted core | the locked row q of hyad_vdta.limits.toml, in the whole filter | 1.03 to 1.08 at tt, ss, ff (CI run, item q/schematic); the core's configuration now ends SIGNOFF PASS (T0) |
| L3 | a layout slip is caught | planted fault pair_well_on_vdd (tests/faults/layout_pair_well_vdd.patch: the PMOS pairs' well ring on VDD instead of on their sources SP), `[[fault]]` in signoff/hyad_vdta.toml, fails lvs | caught in the CI run (faults 1 of 1) |
| L4 | the specification's kit rules LU.b and wide-metal spacing, by the project's own scripts | rules/latchup.drc, rules/widemetal.drc, run by tests/test_rules.py on the drawn core and on small cases with known answers (kind analog takes no `[decks] own`: pending decks-own, a 'tool:' row) | no marker on the core; each planted case caught (pytest in the CI run) |

## The whole macro drawn (architecture section 7.5)

| | item | shown by | result now |
|---|---|---|---|
| W1 | every block drawn with its matching, clean | one gdstk script a block in layout/ (the DACs common-centroid by weight with end dummies, the conveyor's sink and source units in interleaved arrays about their references, the mid-rail's stacks, the pins' stacks in one row), each in its own tie rings; `signoff run signoff/hyad_vdta.toml`: drc, lvs, pex on every cell | `signoff run signoff/hyad_vdta.toml` on the tree of f176a09 (2026-12-25): DRC (no marker) and LVS (match) on all six block cells; areas 1096 to 12599 um2, wiring 65 to 1425 fF (datasheet, section 6); each block's own bench on its extraction within 0.2% of its schematic (design notes 85 to 102, the conveyor's hp_dc_na aside, notes 92) |
| W2 | the macro assembled, with its LEF | layout/hyad.py: blocks in a row on a Metal4 channel, C1m, C2 and Cb as kit MIM units over the blocks, pins at the bottom edge, build/lef/hyad.lef; the lef check | 503.6 x 148.8 um = 0.075 mm2 against the 0.05 mm2 aim (pending aim-area); DRC and LVS on the macro pass and the lef check passes (3 of 3), same run |
| W3 | every row on the whole macro's extraction | signoff/hyad.toml lists the top hyad and every block with its layout (the wire-load estimates gone); the analog configuration judges the locked Q row on the macro and mid_noise, pdr_rin, dac_range on their blocks' extractions | `.ci/run` on a clean clone of 833ecf2 (2026-12-25, 40.7 minutes): `signoff run signoff/hyad.toml` SIGNOFF PASS, 29 of 29 rows met at every corner on the whole macro, both planted faults caught; `signoff run signoff/hyad_vdta.toml` SIGNOFF OPEN: DRC, LVS, pex and lef pass on all seven cells, the block rows mid_noise, pdr_rin and dac_range met on their blocks' extractions (in the filter's run, the same benches: 36.7 to 37.5 nV/rtHz, at most 120.5 kohm, 5.21 to 5.65), and the locked Q row refused by signoff once the flat macro is listed (pending hyad_vdta:spec:q, a 'tool:' row; the same figure, q 1.029 to 1.077, is met in the filter's run). Figures that moved more than 2% from the core-alone run of 200af52: design notes 111 |
| W4 | a layout slip in a new block is caught | planted fault mid_stub_short (tests/faults/layout_mid_stub_short.patch: the mid-rail's last diode unit's source stubs stop short of the tie ring, design notes 96), `[[fault]]` in signoff/hyad_vdta.toml, fails lvs | caught (faults 2 of 2 with pair_well_on_vdd, same run) |
| W5 | the specification's kit rules LU.b and wide-metal spacing on every drawn cell | rules/latchup.drc and rules/widemetal.drc on the six block cells and the macro, tests/test_rules.py | no marker on any of the seven (tests/test_rules.py; `.ci/run` on a clean clone of 833ecf2: 307 tests passed); each planted case caught |
| W6 | the circuit faults still reach a row once every cell is drawn | replica_gate_on_drain and mid_ndiode_narrow patch the schematic and the layout alike (design notes 107) | both caught on the whole macro's extraction: replica_gate_on_drain moves hp_dc to -24.4 nA at ff, mid_ndiode_narrow leaves VMID outside the mid_noise bench's window (no figure) (`signoff run signoff/hyad.toml --only faults`, tree of f176a09, 2026-12-25); LVS still matches each patched copy (scratch runs) |
| W7 | the blocks at the crossing corners, drawn | `make crossings` on the drawn macro, outside CI | every row of mid_noise, pdr_rin, resp, power and tune met at all ten crossings but function_tt, a tt-only row, at 1.022 dB at ff_capwcs_hot (design notes 110, docs/crossings.md; pending cross-function-tt) |

## The model and its planted fault (architecture section 1)

| | item | shown by | result now |
|---|---|---|---|
| M1 | the model holds to the transistors | the command bench `model` (benches/model/run.py): block decks fit the parameters at the corner, the model predicts f0, Q and noise at codes 0, 8, 15, and the whole filter (core extracted) is simulated at the same codes; locked row model (f0 within 5%) at every corner; tests/test_model.py (an ideal biquad's f0 and Q, a capacitor doubled, missing or garbled parameters) | f0 within 1.85 / 2.18 / 1.73%, Q within 1.04 / 1.25 / 1.10%, noise within 1.48 / 1.93 / 0.64% (tt / ss / ff; signoff run of 200af52): the row is met; the 2% aim on f0 is missed at ss (pending aim-model). The model's conveyor port holds VMID as AC ground, so it does not carry PDR following VMID (design notes 73); not analysed further. The crossings sweep (`make model-sweep` at 976908a) was not rerun |
| M2 | a slip in a schematic block that moves a figure of the model is caught | planted fault mid_ndiode_narrow (tests/faults/circuit_mid_ndiode_narrow.patch: hyad_mid's NMOS diode units at w = 2 um instead of 20 um), `[[fault]]` in signoff/hyad.toml, fails mid_noise; VMID's impedance and noise are parameters that the model reads | caught in the signoff run of 200af52 (faults 2 of 2). On a patched copy (design notes 67): mid_noise 68.8 nV/rtHz at ss; at tt and ff VMID rises to 0.80 and 0.92 V, outside the bench's 0.3 to 0.8 V window, and the figure is withheld, so the row fails as not measured |

## Receiver hardening (T0 to T5, architecture 7.1 to 7.4)

| | finding | shown by | result now |
|---|---|---|---|
| T0 | the core's Q row stayed open only because the core's configuration listed the undrawn blocks | signoff/hyad_vdta.toml lists only hyad_vdta; the DAC, conveyor, mid-rail and pins cell come in through `[spice] include` (design notes 61) | `signoff run signoff/hyad_vdta.toml` at e017c9d ended SIGNOFF PASS, q 1.032 to 1.076 over tt, ss, ff. Since the whole macro is drawn (W3) the configuration lists the flat macro too, and signoff refuses the row again for another reason: the bench holds only hyad, not the core (pending hyad_vdta:spec:q, a 'tool:' row); the same figure on the whole macro is hyad.toml's locked row q |
| T1 | the IBIAS pin's own ripple is a third supply path, and VMID's and PDR's ripple the others | the DACs' copies take a filtered master gate (design notes 58, 59); VMID from a resistor-fed NMOS stack (notes 64 to 67); VB's bypass on VMID so that PDR follows VMID (note 73); `psr` at every corner with the fixture's 1 pF from VDD to IBIAS, project row psr tightened from 2 to 0.5 nA | psr 0.053 / 0.082 / 0.048 nA (tt / ss / ff, signoff run of 200af52; 1.64 / 1.75 / 1.53 before), under the 0.3 nA aim; at 1 kHz and 100 kHz the bench prints 0.001 to 0.003 and 0.21 to 0.23 nA. VMID's own ripple is 10.7 to 15.9% of the supply's against the plan's 3% (pending plan-vmid-ripple). Start-up 135.4 us at ss (same run; limit 200) |
| T2 | in the fourth-order channel a stage-2 conveyor on a stand-in capacitor gives no highpass | the channel hyad4 (cells/hyad4.spice, drawn by layout/hyad4.py, clean in DRC and LVS): stage 2 a second core on stage 1's DAC gates and VMID, no conveyor and no HP pin; stage 1's BP into A2; its node A2's MIM to VMID in place of the photodiode (design notes 113, 114); the channel's rows on hyad4's extraction at every corner (ch_resp, ch_sel, ch_startup, the model); the datasheet's pin table for hyad4 (section 10.1). Review S4 again for stage 2's tails: row ch_bp_dc. Review S3 again: ch_resp with VMID held by 1 uF (a scratch copy, schematic, tt, ss, ff, not kept) | peak gain 1.110 to 1.131, centre within 1.76 to 3.80% of stage 1's f0 at codes 0, 8, 15, centre 10.7 to 16.4 kHz at code 0 and 58.3 to 91.0 kHz at code 15 at both temperature ends, AC selectivity 99.0 to 101.7 dB, in a transient 98.7 to 102.1 dB, start-up 122.3 to 170.8 us, the model's centre within 0.23 to 1.76% (signoff run of d11b3f4 (`make datasheet`, 2026-12-25)). Stage 2's tails balance: BP's DC -0.069 to -0.084 nA (ch_bp_dc, limit +-10). VMID's pull: held by 1 uF, stage 1's f0 rises by 0.62 to 0.80% and the channel's centre by 0.58 to 0.85% over codes 0, 8, 15 and the three corners, both stages alike, so the match moves by under 0.1% |
| T3 | two whole filters in cascade exceed the power row | the channel's shared DACs and VMID, its power and noise rows (ch_power at tt, ch_noise at both temperature ends of every corner, on hyad4's extraction); five recorded attempts at the noise row (design notes 115) | ch_power 7.208 uW at tt, mid code (limit 10; two whole filters 10.5) (signoff run of d11b3f4 (`make datasheet`, 2026-12-25)). ch_noise missed: 0.270 to 0.321 nA, 0.321 at ss 70 C at the code nearest 50 kHz (limit 0.3; pending hyad:spec:ch_noise). The attempts' best that keeps every other row is the product (0.318 on the schematic); stage 2 at half current reads 0.2595 (its gmF alone halved 0.2786) but starts in 238.6 (237.2) us at ss (limit 200) |
| T4 | pull-downs on the trim pins would make an open trim select Q x 0.91 | hyad_pins: pull-downs on F3 to F0 and QT1, a pull-up on QT0 (design notes 62); `pins` (each pin open in turn at codes 0 and 15) with rows pins_f0 and pins_q, `pins_pull` with row pins_pull, at every corner; the misuse runs of each open pin | pins_f0 within 0.034%, pins_q within 0.027%, pins_pull 5.3 to 8.2 nA (limit 20) (signoff run of 200af52); misuse at 200af52: every open pin reads its default, an open trim reads QT = 01 |
| T5 | more gmS tail at the low codes breaks tuning and cannot reach 1% THD | three recorded attempts on the pairs' own linearity in both stages (`make thd-attempts`, design notes 76 to 81), each with thd, tune, resp, noise and power at tt, ss, ff on the schematic | product 2.03 to 2.11% (signoff run of 200af52); attempts: doublet 0.82 to 1.03%, degenerated pairs 0.53 to 0.79% with no row lost of those run, N and P pairs as one doublet 0.87 to 0.99% losing function_tt and, at ff, hp_dc and lp_dc. None is taken: the best needs the drawn core redrawn, lowers HP's gain above f0 from 0.65 to 0.41, and was not run through load, sel, step, startup, psr, spread, model and pins (pending thd-1pct) |

## The datasheet's conditions

| | finding | shown by | result now |
|---|---|---|---|
| D1 | thd, function_tt, load, psr and DC-output statements omitted their conditions | datasheet, README; scratch runs (design notes 123) | conditions named; code-0 THD 3.03 to 3.11% (pending thd-code0); psr with VSS return 0.17 nA; mismatched LP DC -49 to -12 nA |
