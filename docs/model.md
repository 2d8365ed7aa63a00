# Hyad model

The Python model of Hyad (`model/`) is the filter's node equations (architecture, section 1) on
the blocks' own small-signal and large-signal behaviour, as block decks measure it at the same
corner. It predicts f0, Q, the input-referred noise, the DC point and offsets, and BP distortion;
the command bench `model` (`benches/model/run.py`) fits it and holds it to the whole filter on
f0 at codes 0, 8 and 15 (the locked row `model`, at most 5%). The same parameters, with a second
core at its own DC point, predict the fourth-order channel hyad4's centre frequency and peak gain
(section 8).

## 1. Equations

In small-signal voltages from ground, with Is the photodiode current delivered into node A
(`model/hyad.py`, `network`):

    A:     Is + Y_AA vA + Y_AB vB + Y_AM vM - sCpd (vA - vP) - sC1m (vA - vM) - sCwA vA = 0
    B:          Y_BA vA + Y_BB vB + Y_BM vM - sC2 (vB - vM) - sCwB vB                = 0
    VMID:       Y_MM vM - Ymid vM + sC1m (vA - vM) + sC2 (vB - vM) - s(Cb + CwM) vM   = 0
    PDR:  -Is + sCpd (vA - vP) - Ypdr (vP - T vM)                                     = 0
    BP  = Y_BP,A vA + Y_BP,M vM

Y_nk is the core's admittance with its two DACs: the current delivered into node (or pin) n per
volt at node k. For an ideal core Y_BA = gmF, Y_AB = -gmS, Y_AA = -gmF, and with VMID and PDR held
this is sC1 vA = Is - gmF vA - gmS vB, sC2 vB = gmF vA. What the model adds to the ideal:

- **Cx and VMID's impedance (S3).** Cpd returns to PDR, whose admittance Ypdr is the conveyor's;
  C1m and C2 return to VMID, whose admittance is hyad_mid's Ymid with Cb and the wire load, so the
  capacitor currents move VMID and feed back through Cpd.
- **PDR following VMID.** VB's bypass returns to VMID (design notes 73), so PDR follows VMID in
  band: the conveyor is Ypdr on a source T vM, T being vPDR per volt at its VMID port with PDR
  open (0.78 at 20 kHz and 0.85 from 60 kHz up at tt, falling toward DC below a few kHz). Cpd
  then carries sCpd (vA - vP), less of vM than with PDR held. Without T the model's f0 read 1.5
  and 1.9% low at codes 8 and 15 at tt (schematic runs, section 8); with it 0.5% high at each
  code. The conveyor's own admittance at its VMID port (about 0.3 uS in band) and its
  PDR-to-VMID transfer moved f0 by 0.01% in a trial and are left out. The tables of sections 3,
  5 and 6 were made before T.
- **gm and its compression gm(Iout) (R2).** The stages' DC transfer curves are swept; the model
  solves the filter's DC point (B's legs cancel, A's legs return the 30 nA ambient) and scales
  each stage's gm by its slope there over its slope at zero input. gmS carries the ambient: at
  code 0 its gm is 0.83 of its zero-input value at tt (0.81 ss, 0.84 ff); gmF's stays within 0.2%.
- **Tracking.** Each output leg's admittance is its own (Y_BP,A for the BP copy, Y_LP,B for LP),
  so a copy that differs from the internal leg differs in the model. At tt the BP copy tracks
  gmF's B leg within 0.01% and LP gmS's minus leg within +0.66%; at ff -0.51% and +0.03%.
- **Output conductances** of the legs (BP and LP held, excited) and of nodes A and B (Re Y_AA less
  gmF, Re Y_BB): 0.2 to 1 nS at tt, 1 to 2.6 nS at ff.
- **Excess phase and node capacitance.** Every Y is complex over 100 Hz to 2 MHz, so the diode
  nodes' poles (design notes, failure 2) and the core's own capacitance at A and B are in it.
- **Offsets.** Each leg's DC at zero input (tail imbalance, S4) is in the DC sweeps; the model's
  DC point gives LP's DC, and HP's as both HP copies there plus the HP current that hyad_pdr
  sources at the ambient (its +30 nA and its own error). Both are compared with the filter's
  in section 3.
- **Noise**, as a sum of independent sources through the same network, each a PSD from the block
  decks: each stage's differential part (in every leg with the leg's sign, as gm vn: the pairs
  and half of each diode load), its common part (in every leg with one sign: the tails'
  difference, R4, and the loads' other half), each leg's own mirror output, hyad_mid's Norton
  noise at VMID (R3) and hyad_pdr's at PDR. The split comes from the short-circuit noise of the
  legs and of their sums and differences (`noise_parts`). Input-referred as the noise bench does:
  BP noise integrated 1 to 200 kHz over |BP/Is| at f0.

## 2. Parameters: the block decks

The bench writes every deck in its run folder; each includes the corner's header and the cells
as signoff gives them: since the whole macro is drawn, every block as extracted and the top hyad
flat (before, the core extracted and the DAC, conveyor and mid-rail schematic).

| deck | block | gives |
|---|---|---|
| caps.sp | each cap_cmim of `hyad` and `hyad4` (from their cells) | C1m, C2, Cb; the channel's C1m, C2, Cb, C1s, C2s |
| mid.sp | hyad_mid alone | VMID, Ymid (AC), Norton noise |
| pdr.sp | hyad_pdr at the 30 nA ambient, NB from a master copy | Ypdr (AC), Norton noise; T (AC, its VMID port excited, PDR open) |
| core_dc.sp | hyad_vdta on its DACs (hyad_dac, hyad_dac2), VMID, A, B and the outputs held | DC curves of every leg against vA - vMID and vB - vMID, ±0.25 V |
| core_ac_N.sp | the same block at zero input, code N | Y of A, B, VMID, BP, LP (each excited in turn); legs' short-circuit noise |
| filter.sp | `hyad` through the benches' fixture, codes 0, 8, 15 | the transistor f0, Q, noise, LP DC |
| ch.sp | `hyad4` through the channel's fixture (benches/fixture4.inc), codes 0, 8, 15 | the channel's centre frequency and peak gain |

Cpd (2 pF) is read from benches/stimulus.inc. The wire loads at IN, B and VMID are the macro's own
wiring, read from the flat extraction of hyad less its blocks' own extractions (each capacitor
counted at both its nets; printed as cwa_ff, cwb_ff, cwm_ff); on a schematic run they are the
estimates that cells/hyad.spice held before the macro was drawn, now none. The channel's are read
the same way from hyad4's flat extraction (section 8; printed as ch_cwa_ff to ch_cwb2_ff). The
parameters are written to `params.json` in the run folder (`model/params.py`; anything missing or
not a finite number fails). A bench run takes 1 min 37 s on one core with the channel (tt,
schematic, commit ca83412); it took 1 min 20 s to 1 min 30 s without it.

## 3. The model against the filter

Figures from the runs of `make model-thd`: `signoff sim signoff/hyad.toml model --corner C --out
build/model/thd-C` at tt (1.2 V, 27 C), ss (1.08 V, 0 C, MIM wcs) and ff (1.32 V, 70 C, MIM
bcs), on the whole macro's extraction (and hyad4's for section 8; `make model-thd` at ae6d13c,
2026-12-25). The generator names the date and commit.

<!-- generated: model-bench -->
Generated by model/report.py bench, signoff sim signoff/hyad.toml model --corner tt|ss|ff, 2026-12-25, commit ae6d13c. Model (m) against the whole filter (f) at QT = 01; noise is a .noise estimate on both sides, input-referred, 1 to 200 kHz.

| corner | code | f0 m (kHz) | f0 f | Q m | Q f | noise m (nA) | noise f | LP DC m (nA) | LP DC f | HP DC m (nA) | HP DC f |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 13.24 | 13.17 | 0.904 | 0.911 | 0.107 | 0.108 | -31.2 | -31.2 | -1.75 | -1.74 |
| tt | 8 | 48.10 | 47.89 | 0.994 | 0.998 | 0.225 | 0.223 | -31.9 | -31.9 | -2.42 | -2.42 |
| tt | 15 | 74.10 | 73.85 | 0.988 | 0.990 | 0.296 | 0.294 | -31.6 | -31.6 | -2.23 | -2.24 |
| ss | 0 | 12.81 | 12.78 | 0.882 | 0.886 | 0.104 | 0.105 | -30.8 | -30.8 | -1.13 | -1.13 |
| ss | 8 | 47.06 | 47.00 | 0.978 | 0.978 | 0.218 | 0.217 | -30.2 | -30.2 | -0.57 | -0.57 |
| ss | 15 | 72.58 | 72.52 | 0.974 | 0.974 | 0.286 | 0.286 | -28.4 | -28.4 | 1.16 | 1.15 |
| ff | 0 | 14.33 | 14.01 | 0.920 | 0.921 | 0.116 | 0.115 | -36.3 | -36.3 | -7.24 | -7.22 |
| ff | 8 | 50.65 | 50.03 | 1.006 | 1.013 | 0.240 | 0.238 | -36.6 | -36.6 | -7.61 | -7.60 |
| ff | 15 | 77.46 | 76.80 | 0.999 | 1.002 | 0.315 | 0.313 | -36.7 | -36.7 | -7.73 | -7.72 |

The bench's figures, the worst over the three codes:

| corner | VDD | T (C) | f0_err_pct (row: at most 5) | q_err_pct | noise_err_pct |
|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.54 | 0.72 | 0.62 |
| ss | 1.08 | 0 | 0.20 | 0.42 | 0.59 |
| ff | 1.32 | 70 | 2.30 | 0.64 | 1.12 |
<!-- end: model-bench -->

The aim (f0 within 2%, noise within 10%) is met at tt and ss and missed in f0 at ff, code 0
(model 2.30% high in f0; 1.23% and 1.22% in Q with the core alone extracted, commit 1d2553c,
before PDR followed VMID in the model); at the crossings (below, `make
model-sweep` at commit 976908a) it is the same at every hot corner with fast NMOS
(ff_capwcs_hot 1.41%, ff_lowv_hot 1.13%, fs_hot 1.03%) and 0.14% or less elsewhere. Not traced yet; code 0 is where gmS is most compressed, and hot fast
devices have the largest leg output conductance and gate leakage.

The largest noise sources at mid code (shares of power, the bench's notes in the runs of commit
9290a13) are gmF's common part
(34 to 35%), gmF's differential part (14 to 15%), gmF's BP leg's own mirror output (11 to 12%)
and gmS's common part (11%), at all three corners. The noise bench's contributor list (datasheet, section 5)
ranks single devices; here the tails' difference and the diode loads' common half are one line.

The same bench ran at the ten crossing corners of benches/crossings.toml within `make
model-sweep` (each run fits the model and simulates the filter, as in CI):

<!-- generated: model-bench-cross -->
Generated by model/report.py bench, HYAD_MODEL_SWEEP=1 signoff sim benches/crossings.toml model --corner NAME, 2026-12-25, commit 976908a. Model (m) against the whole filter (f) at QT = 01; noise is a .noise estimate on both sides, input-referred, 1 to 200 kHz.

| corner | code | f0 m (kHz) | f0 f | Q m | Q f | noise m (nA) | noise f | LP DC m (nA) | LP DC f | HP DC m (nA) | HP DC f |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 10.69 | 10.67 | 0.905 | 0.907 | 0.105 | 0.105 | -31.1 | -31.1 | -1.36 | -1.36 |
| ss_hot | 8 | 38.24 | 38.20 | 0.977 | 0.978 | 0.217 | 0.216 | -30.6 | -30.6 | -0.97 | -0.97 |
| ss_hot | 15 | 58.78 | 58.73 | 0.970 | 0.970 | 0.286 | 0.285 | -27.9 | -27.9 | 1.74 | 1.74 |
| ff_lowv_hot | 0 | 14.16 | 14.00 | 0.936 | 0.926 | 0.115 | 0.115 | -36.0 | -36.0 | -6.84 | -6.84 |
| ff_lowv_hot | 8 | 49.53 | 49.41 | 1.007 | 1.005 | 0.239 | 0.238 | -35.4 | -35.4 | -6.20 | -6.20 |
| ff_lowv_hot | 15 | 75.63 | 75.52 | 0.995 | 0.993 | 0.314 | 0.313 | -34.2 | -34.2 | -5.07 | -5.07 |
| sf_cold | 0 | 14.66 | 14.66 | 0.918 | 0.920 | 0.108 | 0.108 | -31.1 | -31.1 | -1.47 | -1.47 |
| sf_cold | 8 | 52.77 | 52.77 | 0.999 | 1.000 | 0.227 | 0.227 | -31.2 | -31.2 | -1.62 | -1.62 |
| sf_cold | 15 | 81.16 | 81.14 | 0.988 | 0.988 | 0.298 | 0.297 | -30.4 | -30.4 | -0.83 | -0.83 |
| sf_hot | 0 | 12.08 | 12.07 | 0.924 | 0.925 | 0.108 | 0.108 | -31.4 | -31.4 | -1.77 | -1.77 |
| sf_hot | 8 | 42.83 | 42.82 | 0.996 | 0.997 | 0.225 | 0.224 | -31.9 | -31.9 | -2.21 | -2.22 |
| sf_hot | 15 | 65.72 | 65.71 | 0.984 | 0.984 | 0.298 | 0.296 | -31.3 | -31.3 | -1.60 | -1.60 |
| fs_cold | 0 | 14.83 | 14.82 | 0.922 | 0.923 | 0.108 | 0.109 | -31.0 | -31.0 | -1.15 | -1.15 |
| fs_cold | 8 | 53.06 | 53.04 | 0.999 | 0.999 | 0.228 | 0.228 | -31.0 | -31.0 | -1.22 | -1.21 |
| fs_cold | 15 | 81.47 | 81.44 | 0.986 | 0.987 | 0.299 | 0.298 | -30.2 | -30.2 | -0.36 | -0.36 |
| fs_hot | 0 | 12.62 | 12.49 | 0.922 | 0.915 | 0.111 | 0.111 | -34.0 | -34.0 | -4.02 | -4.01 |
| fs_hot | 8 | 44.07 | 43.96 | 0.994 | 0.992 | 0.229 | 0.229 | -33.3 | -33.3 | -3.35 | -3.35 |
| fs_hot | 15 | 67.36 | 67.25 | 0.982 | 0.980 | 0.302 | 0.301 | -32.5 | -32.5 | -2.54 | -2.54 |
| ss_capbcs_cold | 0 | 15.16 | 15.18 | 0.934 | 0.936 | 0.106 | 0.106 | -30.7 | -30.7 | -0.98 | -0.98 |
| ss_capbcs_cold | 8 | 55.02 | 55.06 | 1.015 | 1.015 | 0.226 | 0.225 | -29.7 | -29.7 | -0.01 | -0.01 |
| ss_capbcs_cold | 15 | 84.63 | 84.69 | 1.006 | 1.005 | 0.294 | 0.294 | -26.3 | -26.3 | 3.33 | 3.33 |
| ss_capbcs_hot | 0 | 12.52 | 12.53 | 0.940 | 0.942 | 0.106 | 0.106 | -31.1 | -31.1 | -1.36 | -1.36 |
| ss_capbcs_hot | 8 | 44.73 | 44.76 | 1.012 | 1.012 | 0.223 | 0.223 | -30.6 | -30.6 | -0.97 | -0.97 |
| ss_capbcs_hot | 15 | 68.66 | 68.70 | 1.002 | 1.002 | 0.294 | 0.293 | -27.9 | -27.9 | 1.74 | 1.74 |
| ff_capwcs_cold | 0 | 14.36 | 14.34 | 0.906 | 0.907 | 0.110 | 0.110 | -31.4 | -31.4 | -1.73 | -1.73 |
| ff_capwcs_cold | 8 | 51.18 | 51.12 | 0.985 | 0.986 | 0.230 | 0.229 | -32.3 | -32.3 | -2.58 | -2.58 |
| ff_capwcs_cold | 15 | 78.58 | 78.48 | 0.973 | 0.974 | 0.302 | 0.301 | -32.2 | -32.2 | -2.45 | -2.46 |
| ff_capwcs_hot | 0 | 12.69 | 12.51 | 0.902 | 0.892 | 0.116 | 0.116 | -36.4 | -36.4 | -6.30 | -6.30 |
| ff_capwcs_hot | 8 | 44.03 | 43.85 | 0.976 | 0.974 | 0.237 | 0.236 | -36.6 | -36.6 | -6.42 | -6.41 |
| ff_capwcs_hot | 15 | 67.13 | 66.92 | 0.964 | 0.962 | 0.312 | 0.310 | -36.4 | -36.4 | -6.25 | -6.25 |

The bench's figures, the worst over the three codes:

| corner | VDD | T (C) | f0_err_pct (row: at most 5) | q_err_pct | noise_err_pct |
|---|---|---|---|---|---|
| ss_hot | 1.08 | 70 | 0.12 | 0.22 | 0.28 |
| ff_lowv_hot | 1.08 | 70 | 1.13 | 0.99 | 0.36 |
| sf_cold | 1.2 | 0 | 0.03 | 0.24 | 0.44 |
| sf_hot | 1.2 | 70 | 0.14 | 0.09 | 0.40 |
| fs_cold | 1.2 | 0 | 0.04 | 0.20 | 0.42 |
| fs_hot | 1.2 | 70 | 1.03 | 0.76 | 0.39 |
| ss_capbcs_cold | 1.08 | 0 | 0.10 | 0.26 | 0.33 |
| ss_capbcs_hot | 1.08 | 70 | 0.08 | 0.22 | 0.25 |
| ff_capwcs_cold | 1.32 | 0 | 0.13 | 0.18 | 0.48 |
| ff_capwcs_hot | 1.32 | 70 | 1.41 | 1.16 | 0.52 |
<!-- end: model-bench-cross -->

## 4. Tests

`tests/test_model.py` (in `make pytest`): an ideal core (tanh stages, VMID and PDR held) gives the
textbook f0 and Q and the textbook BP response; C2 doubled moves f0 and Q by 1/sqrt(2), C1
doubled f0 by 1/sqrt(2) and Q by sqrt(2); gmS fed back with the wrong sign is no bandpass; a
finite VMID impedance lowers f0 (S3); tanh compression with 30 nA out of gmS gives
1 - (I/I0)^2; THD grows with amplitude; the noise split recovers known parts; a white current at
A is input noise through the BP response; the worst error is found in both orders and with
either sign; HP's DC sums both copies and the conveyor with their signs; a missing, garbled,
incomplete or NaN parameter file fails, and so do the report command on it, a run log without a
figure, and the bench outside signoff. PDR following VMID fully (T = 1) takes back the f0 that a
finite VMID impedance costs. The channel: two identical ideal stages peak at their f0 with gain
1; with stage 2's C1 doubled the channel is the product of the two textbook responses, its
centre and peak those of the product on a fine grid; the ambient compresses stage 1's gmS alone;
stage 1's BP offset sets stage 2's DC point with its sign; VMID's current is
Is - sCpd (vA - vP) - LP1 + BP1 - LP2, both stages' capacitor currents; the peak finder's
known answers, and a NaN, a peak at the sweep's end, a short, reversed or zero response fail;
the channel's parameters round-trip and a missing, unknown-code, NaN or zero entry fails; the
bench reads hyad4's MIMs (an unknown or missing one fails), its wiring from a flat extraction
(a missing net fails), the DAC's guessed nodes on a schematic and an extraction, and a run
file's peak (a peak at the end, a garbled or missing file fails); the channel's table is
written, and a log short of a figure fails.

## 5. THD against amplitude

The model's BP distortion (`model/thd.py`): the node equations at large signal with the legs'
DC transfer curves, VMID and PDR held, RK4 at 512 steps a period, 10 periods settled and 4 kept.
The linearity row holds the transistors (the `thd` bench; its worst figure is in the datasheet,
section 4); these are the
model's, over the amplitude range the row does not sweep.

<!-- generated: model-thd -->
Generated by `make model-thd` (model/report.py thd), signoff sim signoff/hyad.toml model --corner tt|ss|ff, 2026-12-25, commit ae6d13c. BP THD in % at the model's f0, input peak as a share of IB,F (both of gmF's tails), 30 nA ambient; harmonics 2 to 9.

| corner | code | f0 (kHz) | IB,F (nA) | 5% | 10% | 15% | 20% | 25% | 30% | 35% | 40% | 45% | 50% |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 13.2 | 73 | 0.70 | 1.42 | 2.16 | 2.96 | 3.85 | 4.87 | 6.07 | 7.50 | 9.14 | 10.94 |
| tt | 8 | 48.1 | 258 | 0.21 | 0.49 | 0.91 | 1.50 | 2.30 | 3.35 | 4.70 | 6.35 | 8.27 | 10.36 |
| tt | 15 | 74.1 | 417 | 0.14 | 0.38 | 0.76 | 1.33 | 2.11 | 3.15 | 4.50 | 6.19 | 8.19 | 10.41 |
| ss | 0 | 12.8 | 70 | 0.72 | 1.45 | 2.21 | 3.02 | 3.92 | 4.96 | 6.17 | 7.62 | 9.29 | 11.12 |
| ss | 8 | 47.1 | 250 | 0.20 | 0.49 | 0.90 | 1.50 | 2.30 | 3.36 | 4.72 | 6.38 | 8.32 | 10.43 |
| ss | 15 | 72.6 | 404 | 0.13 | 0.37 | 0.75 | 1.32 | 2.09 | 3.13 | 4.47 | 6.16 | 8.17 | 10.39 |
| ff | 0 | 14.3 | 82 | 0.64 | 1.30 | 2.00 | 2.77 | 3.64 | 4.65 | 5.86 | 7.27 | 8.88 | 10.63 |
| ff | 8 | 50.7 | 286 | 0.19 | 0.46 | 0.87 | 1.46 | 2.25 | 3.29 | 4.61 | 6.23 | 8.12 | 10.17 |
| ff | 15 | 77.5 | 460 | 0.13 | 0.36 | 0.74 | 1.30 | 2.07 | 3.09 | 4.42 | 6.08 | 8.05 | 10.24 |

![BP THD against amplitude](model_thd.png)
<!-- end: model-thd -->

## 6. f0 and Q over codes and QT at the crossings

Every code 0 to 15 at every QT setting is fitted from its own block decks (64 settings a corner,
a coarser DC sweep of 4 mV over ±0.12 V and 5 AC points a decade; about 11 minutes a corner with
two corners at once). The transistor `tune` bench at the same corners (`make crossings` at commit
976908a, docs/crossings.md) read f0_min / f0_max of 10.84 / 57.88 kHz (ss_hot), 14.04 / 74.13
(ff_lowv_hot), 14.88 / 80.16 (sf_cold), 12.22 / 64.94 (sf_hot), 15.03 / 80.47 (fs_cold),
12.61 / 66.35 (fs_hot), 15.45 / 83.61 (ss_capbcs_cold), 12.72 / 67.77 (ss_capbcs_hot),
14.51 / 77.57 (ff_capwcs_cold) and 12.53 / 65.62 kHz (ff_capwcs_hot): the model is within 1.4%
of each, high at the hot fast-NMOS corners, as at ff in section 3. No corner failed.

<!-- generated: model-sweep -->
Generated by `make model-sweep` (model/report.py sweep), HYAD_MODEL_SWEEP=1 signoff sim benches/crossings.toml model --corner NAME, 2026-12-25, commit 976908a. Model f0 and Q from the block decks at each corner: f0_min is the highest over QT of the lowest f0 over codes (the tuning_low figure), f0_max the lowest over QT of the highest (tuning_high); Q over the 16 codes at QT = 01; Q(QT)/Q(01) at mid code.

| corner | VDD | T (C) | f0_min (kHz) | f0_max (kHz) | Q, QT = 01 | Q ratio, QT = 00 / 01 / 10 / 11 |
|---|---|---|---|---|---|---|
| ss_hot | 1.08 | 70 | 10.9 | 58.0 | 0.905 to 0.979 | 0.907 / 1.000 / 1.106 / 1.226 |
| ff_lowv_hot | 1.08 | 70 | 14.2 | 74.4 | 0.936 to 1.011 | 0.924 / 1.000 / 1.092 / 1.189 |
| sf_cold | 1.2 | 0 | 14.9 | 80.3 | 0.918 to 1.002 | 0.905 / 1.000 / 1.108 / 1.232 |
| sf_hot | 1.2 | 70 | 12.3 | 65.1 | 0.924 to 1.000 | 0.907 / 1.000 / 1.105 / 1.225 |
| fs_cold | 1.2 | 0 | 15.1 | 80.6 | 0.922 to 1.002 | 0.906 / 1.000 / 1.107 / 1.230 |
| fs_hot | 1.2 | 70 | 12.7 | 66.5 | 0.922 to 0.998 | 0.914 / 1.000 / 1.099 / 1.209 |
| ss_capbcs_cold | 1.08 | 0 | 15.5 | 83.6 | 0.934 to 1.017 | 0.905 / 1.000 / 1.109 / 1.232 |
| ss_capbcs_hot | 1.08 | 70 | 12.7 | 67.8 | 0.940 to 1.015 | 0.905 / 1.000 / 1.105 / 1.225 |
| ff_capwcs_cold | 1.32 | 0 | 14.5 | 77.8 | 0.906 to 0.987 | 0.907 / 1.000 / 1.106 / 1.225 |
| ff_capwcs_hot | 1.32 | 70 | 12.7 | 65.9 | 0.902 to 0.979 | 0.924 / 1.000 / 1.091 / 1.186 |

![f0 over codes](model_sweep.png)
<!-- end: model-sweep -->

## 7. What was run and what was not

- Run: `make model-sweep` (sections 3 and 6: the bench at the ten crossings) at commit 976908a
  on the restacked circuit (an earlier run at 3bf303b, before design note 46's fix and the
  restacking, is replaced), `make model-thd` (sections 3 and 5: the bench at tt, ss and ff and
  the THD) at commit ae6d13c on the drawn macro and channel (1d2553c before), the bench under `signoff run` in the CI runs of c16fad8 and
  976908a (the same figures as section 3), and the tests.
- Compared once: the model's THD at code 0 and 20% of IB,F (2.96 / 3.02 / 2.77% at tt / ss / ff)
  against scratch runs of the `thd` bench at code 0 on the drawn macro (3.11 / 3.11 / 3.03%,
  tree of fd405d9, design notes 123): the model reads 0.09 to 0.26 points low.
- Not run: the model at 1.0 V; the model's THD against the `thd` bench at the other codes and
  amplitudes; mismatch.
- Not modelled: HP's and LP's frequency responses (the model's output is BP; the HP and LP copies
  are fitted, Y_HPF,A, Y_HPS,B and Y_LP,B, and enter HP's and LP's DC only); VMID's and PDR's
  large-signal behaviour in THD; mismatch.

## 8. The channel hyad4

The channel (architecture, section 7.6) is stage 1, the filter hyad, whose BP leg feeds node A2
of stage 2, a second hyad_vdta on stage 1's DAC gates and VMID, with no conveyor. The model
(`model/hyad.py`, `channel_network`) adds A2 and B2 to the filter's node equations:

    A2:   Y1_BP,A vA + Y1_BP,M vM + Y1_BP,BP vA2
              + Y2_AA vA2 + Y2_AB vB2 + Y2_AM vM - sC1s (vA2 - vM) - sCwA2 vA2   = 0
    B2:   Y2_BA vA2 + Y2_BB vB2 + Y2_BM vM - sC2s (vB2 - vM) - sCwB2 vB2           = 0
    VMID: the filter's row + Y2_MM vM + sC1s (vA2 - vM) + sC2s (vB2 - vM)
    BP  = Y2_BP,A vA2 + Y2_BP,M vM

Stage 1 is the filter's rows as they are (section 1), on the channel's own capacitors and
wiring. The channel's centre frequency is the peak of |BP/Is|, and its peak gain |BP/Is| there:
the largest point of a 100-a-decade grid, refined by a parabola in log f and log |BP/Is| (`peak`,
the same on the transistors' response).

What it carries:
- **Stage 2's own DC point.** Stage 2 is the same core on the same DAC gates, so its Y and DC
  sweeps are stage 1's (core_dc.sp, core_ac_N.sp); only its DC point differs. Its A2 takes stage
  1's BP leg at stage 1's DC point (the tails' difference, S4) instead of the ambient, so its gmS
  is not compressed: at code 0 stage 1's gmS is x0.818 of its zero-input value at tt and stage
  2's x1.000 (B2 0.4 mV under VMID at tt, 3.3 mV at ff; the bench's notes).
- **Stage 1's BP leg as stage 2's source**, with its output admittance Y1_BP,BP (its conductance
  and drain capacitance) on A2.
- **Stage 2's capacitors**: C1s, its one MIM at A2 (6.27 pF), and C2s, its two units at B2 (12.7 pF), each
  as caps.sp measures it at the corner. A2 has no photodiode, so no Cx term: all of C1s returns
  to VMID.
- **Stage 2's capacitor currents in VMID.** Both stages' capacitors and both cores' inputs
  return to the one VMID. The model adds stage 2's capacitor currents and its core's VMID
  admittance to VMID's row, so they flow in Zmid = 1/(Ymid + sCb + ...) with stage 1's; VMID then
  moves both stages through their Y_AM and Y_BM, and stage 1 through Cpd (less T vM, section 1).
  For ideal cores the current in Zmid is Is - sCpd (vA - vP) - LP1 + BP1 - LP2 (a test): stage
  2 adds BP1 - LP2, 1.57 Is at f0 against stage 1's 1.32 Is (the test's cores, VMID on 10 uS).
- **Wiring.** On an extracted hyad4, cwa, cwb, cwm, cwa2 and cwb2 are its flat extraction's
  capacitance at IN, B, VMID, A2 and B2 less the blocks' own: the core's A and B at IN and B
  and at B2, the core's A and BP at A2 (stage 1's BP net is in Y1_BP,BP), and at VMID two cores,
  both DACs, the conveyor and the mid-rail. A hyad4 extraction without one of those nets
  fails. On a schematic run they are cells/hyad4.spice's wire loads (none).

What it leaves out:
- Y2_MM counts the DACs' VMID admittance (their replicas' gates) a second time: femtofarads
  against the 43 pF of filter capacitors on VMID (Cb and both stages' C1m and C2).
- The DAC gates' load: both cores' tails on one DAC's gates; the gates carry no DC and their
  AC motion is through VMID, already in Y_AM and Y_BM.
- The unpinned legs (stage 1's LPX and gmS HP copy, stage 2's LP, LPX and HP copies) end on VSS
  in hyad4 and are held at 0.55 V in the block decks; they are held nodes in both, so they are
  not in the network, but their operating points differ.
- Stage 2's A2 sits at its own DC point, where core_ac holds BP at 0.55 V for Y1_BP,BP.
- Noise, THD, HP and LP of the channel: the model's channel gives BP's small-signal response only.

The bench simulates hyad4 through benches/fixture4.inc at codes 0, 8 and 15 (ch.sp, AC 1 kHz to
1 MHz, 100 points a decade), reads the same two figures from |BP/iin| and prints, beside each
code's, ch_f0_err_pct and ch_gain_err_pct, the worst |model - channel| / channel over the codes.
Any failed simulation, a peak at the sweep's end or an unread figure fails the bench (exit 1).

<!-- generated: model-channel -->
Generated by model/report.py channel, signoff sim signoff/hyad.toml model --corner tt|ss|ff, 2026-12-25, commit ae6d13c. Model (m) against the channel hyad4's transistors (t) at QT = 01: the centre frequency is the peak of |BP/iin|, the peak gain |BP/iin| there.

| corner | code | centre m (kHz) | centre t | peak gain m | peak gain t |
|---|---|---|---|---|---|
| tt | 0 | 13.52 | 13.45 | 1.0804 | 1.0814 |
| tt | 8 | 47.63 | 47.52 | 1.1216 | 1.1185 |
| tt | 15 | 74.13 | 74.10 | 1.1324 | 1.1307 |
| ss | 0 | 13.00 | 12.97 | 1.0764 | 1.0774 |
| ss | 8 | 46.06 | 46.11 | 1.1137 | 1.1104 |
| ss | 15 | 71.73 | 71.89 | 1.1317 | 1.1303 |
| ff | 0 | 14.74 | 14.49 | 1.0831 | 1.0805 |
| ff | 8 | 51.00 | 50.38 | 1.1358 | 1.1314 |
| ff | 15 | 78.67 | 78.26 | 1.1465 | 1.1433 |

The bench's figures, the worst over the three codes:

| corner | VDD | T (C) | ch_f0_err_pct | ch_gain_err_pct |
|---|---|---|---|---|
| tt | 1.2 | 27 | 0.57 | 0.27 |
| ss | 1.08 | 0 | 0.23 | 0.30 |
| ff | 1.32 | 70 | 1.76 | 0.38 |
<!-- end: model-channel -->

On the extraction (`make model-thd` at ae6d13c, section 3's table) the filter's f0_err_pct reads
0.54 / 0.20 / 2.30% at tt / ss / ff, the model now with T (section 1); on the schematic at
ca83412, 0.53 / 0.20 / 2.27%. Before T, the same bench at tt (schematic, the channel's code of ca83412 without T) read the channel's
ch_f0_err_pct 3.73% (centre 46.64 / 72.00 kHz against 47.94 / 74.78 at codes 8 / 15) and
ch_gain_err_pct 2.33%, and the filter's f0_err_pct 1.90%: the missing T cost both, and the
channel about twice, since both stages' capacitor currents move VMID.

The largest error is at ff, code 0, where stage 1's gmS is most compressed: there the model's
node B reads 2.3% under the transistors' at 1 to 10 kHz (LP = gmS vB = Is, so the model's
compressed gmS is about 2.3% high) and A 4.4% under, where A reads 1.1% under at tt, code 0
(the node voltages of a hand-written AC run of filter.sp's deck, in the tt and ff run folders,
against the model's). The filter's own f0 error
is largest there too (section 3: not traced yet); stage 2 carries no ambient, so the channel's
error at ff, code 0 is smaller than the filter's.

Not run: the channel on hyad4's extraction (its layout is not drawn in this tree), the crossings
and the sweep over codes and QT; the figures above are from schematic runs.
