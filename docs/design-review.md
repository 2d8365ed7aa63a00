# Hyad design review table

One row for each serious finding of the plan's design review (R1 to R10, "Hyad plan: design
review", section "Serious findings"), and one for each case of the second review of the plan.
Each row names the test or run that shows it fixed and its result now. Runs are on the schematic
(no layout is drawn yet); `signoff run` means `signoff run signoff/hyad.toml`, the whole sign-off
that CI makes, and `signoff sim ... B --corner C` a single bench. Figures below are from the runs
of 2026-12-24 named in each row; `signoff run` is the whole run that `.ci/run` made on a clean clone of commit 5fb27ab, the one in the README (its figures equal those of the third whole run of the day except start-up, which did not run there, and pdr_rin, whose bench now copies the DAC's master).

## Findings R1 to R10

| | finding | shown by | result now |
|---|---|---|---|
| R1 | HP sum had the conveyor's sign reversed (60 nA DC, +7.5 dB at f0) | `resp`: hp_dc_na with the 30 nA ambient, and the phase error of HP against its signed design gain -(C1-Cpd)/C1 | at tt: hp_dc_na = +3.7 nA (60 nA with the sign reversed), hp_err_db 0.42 dB, hp_phase_deg 7.9 (`signoff run`, resp at tt). Over corners HP's DC moves to -20 nA (ss) and +52 nA (ff): the stages' NMOS and PMOS tails drift apart, so the ambient no longer cancels exactly; open, pending item hp-dc-corners. The conveyor's own systematic HP error is +0.2 to +0.9 nA (`pdr_rin`, tt/ss/ff) |
| R2 | the ambient and flicker ride in gmS | gmS at twice gmF's bias with C2 = 2 C1 (design notes, "Choices"); `thd` at mid code and at the lowest code with f0 >= 20 kHz; `resp` Q at code 0; `startup` at code 0 | thd_pct 1.6 to 2.2% over corners (limit 3%; worst 2.23% at ss, lowest code); q_c00 = 0.96 at tt (`signoff run`). Startup misses (see the startup row of the pending list). The model's gm(Iout) is not built yet (pending: model) |
| R3 | VMID noise target too loose; its path described wrongly | `mid_noise` (hyad_mid alone, no bypass), project row mid_noise (max 55 nV/rtHz), at every corner; the noise bench's contributor list | vn_max_nv = 47.5 at ss, 44.8 tt, 46.8 ff (limit 55; `signoff run`). The bypass corner f0/4 at ss needs ~356 pF (about 0.24 mm2 of MIM): not built; the top carries 9.6 pF and the limit is met without a bypass (design notes) |
| R4 | tail and DAC noise under-counted; DAC legs at 1:2 | DAC legs 1:1 with the tails, both tails from TN (hyad_dac); the noise bench's five largest contributors (README) | The PMOS tail path (core tail, DAC TP diode) is still among the five largest (5.8% and 5.6% of power at tt 70 C, README): its noise is not correlated with the NMOS tail's. Noise attempts 2 and 3 moved it and the PMOS mirrors into stronger inversion; the noise row is met (R7) |
| R5 | f0 figures did not add up; tuning_high without margin | `tune` at both temperature ends of every corner, f0 per code | met at every corner: f0_min worst 19.5 kHz (ff 0 C, limit 20), f0_max worst 51.0 kHz (ss 70 C, limit 50) (`signoff run`) |
| R6 | conveyor input 200 kohm cost HP and Q | `pdr_rin` (hyad_pdr alone, 90 nA trough, 200 kHz), project row pdr_rin (max 140 kohm), at every corner; function_tt on HP | rin_kohm 85 tt, 69 ss, 108 ff (`signoff run`, with NB from a copy of the DAC's master stack; 128 to 130 against the first, single-diode stand-in); function_tt 0.65 dB at tt (`signoff run`) |
| R7 | the noise row never reached its worst case | `noise` at mid code and the code nearest 50 kHz, both temperature ends of every corner | runs as planned; met after three attempts (design notes): worst 0.288 nA at ff 70 C (limit 0.3; 0.23 to 0.29 over the six points, `signoff run`) |
| R8 | a grounded PDR made the conveyor sink microamps | `make misuse` (not built yet); hyad_pdr's own runs of PDR open and PDR shorted (design notes) | PDR open: the block idles, HP within 1 nA of 0. PDR shorted: 50 uA at tt (20 to 82 uA over corners) flows into the HP pin; documented in the top cell's header. The top-level misuse runs are pending (misuse) |
| R9 | the Q pin moved f0 and was never tuned | QT moves gmS and gmF in opposite senses (hyad_dac QDIR); `tune` fits Q and f0 at every QT; project rows qt00_ratio, qt10_ratio, qt11_ratio | Q ratios 0.91 to 0.93 / 1 / 1.08 to 1.10 / 1.17 to 1.20 over all corners (planned 0.90 / 1 / 1.11 / 1.22; `signoff run`); f0 within about 1% over QT (f0r_qtK) |
| R10 | a self-biased weak-inversion stack is exponential in supply and temperature | hyad_mid in strong/moderate inversion, long L; `mid_noise` prints imid_ua at each corner | 0.49 uA (ss), 0.97 uA (tt), 1.52 uA (ff): x3.1, inside 0.15 to 2 uA. The crossings run is not built yet (pending: crossings) |

## Second review of the plan (cases 1 to 3)

| | case | what was done | result now |
|---|---|---|---|
| 1 | gmS degeneration by kit resistors does not follow the DAC, so Q drifts with code | not built that way: gmS runs at twice the bias with C2 doubled, so nothing has to track; project rows q_every_code_min/max hold Q at every code (0.8 to 1.2) | Q over the 16 codes and both temperature ends: 0.91 to 1.08 over all corners (`signoff run`) |
| 2 | the load bench held BP by an ideal source, so lost output impedance went unseen | `load` drives the next stage's input resistance at f0 (1/gmF = 490 kohm) returned to 0.3 / 0.55 / 0.8 V and judges the current delivered | bp_delta_db 0.02 to 0.20 dB over all corners, worst at ff 70 C (limit 1 dB; `signoff run`) |
| 3 | the Q trim was never measured; a dead or reversed pin passed | QDIR sets each DAC's sense; `tune` fits Q at each QT; three project rows hold each ratio in a band that a reversal (~1.1 at QT = 00) or dead legs (1.0) fall out of | met at every corner (row R9 above) |
