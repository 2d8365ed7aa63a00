# Hyad model

The Python model of Hyad (`model/`) is the filter's node equations (architecture, section 1) on
the blocks' own small-signal and large-signal behaviour, as block decks measure it at the same
corner. It predicts f0, Q, the input-referred noise, the DC point and offsets, and BP distortion;
the command bench `model` (`benches/model/run.py`) fits it and holds it to the whole filter on
f0 at codes 0, 8 and 15 (the locked row `model`, at most 5%).

## 1. Equations

In small-signal voltages from ground, with Is the photodiode current delivered into node A
(`model/hyad.py`, `network`):

    A:     Is + Y_AA vA + Y_AB vB + Y_AM vM - sCpd (vA - vP) - sC1m (vA - vM) - sCwA vA = 0
    B:          Y_BA vA + Y_BB vB + Y_BM vM - sC2 (vB - vM) - sCwB vB                = 0
    VMID:       Y_MM vM - Ymid vM + sC1m (vA - vM) + sC2 (vB - vM) - s(Cb + CwM) vM   = 0
    PDR:  -Is + sCpd (vA - vP) - Ypdr vP                                              = 0
    BP  = Y_BP,A vA + Y_BP,M vM

Y_nk is the core's admittance with its two DACs: the current delivered into node (or pin) n per
volt at node k. For an ideal core Y_BA = gmF, Y_AB = -gmS, Y_AA = -gmF, and with VMID and PDR held
this is sC1 vA = Is - gmF vA - gmS vB, sC2 vB = gmF vA. What the model adds to the ideal:

- **Cx and VMID's impedance (S3).** Cpd returns to PDR, whose admittance Ypdr is the conveyor's;
  C1m and C2 return to VMID, whose admittance is hyad_mid's Ymid with Cb and the wire load, so the
  capacitor currents move VMID and feed back through Cpd.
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
as signoff gives them (the core extracted, the DAC, conveyor and mid-rail schematic).

| deck | block | gives |
|---|---|---|
| caps.sp | each cap_cmim of `hyad` (read from cells/hyad.spice) | C1m, C2, Cb at the corner |
| mid.sp | hyad_mid alone | VMID, Ymid (AC), Norton noise |
| pdr.sp | hyad_pdr at the 30 nA ambient, NB from a master copy | Ypdr (AC), Norton noise |
| core_dc.sp | hyad_vdta on both hyad_dac, VMID, A, B and the outputs held | DC curves of every leg against vA - vMID and vB - vMID, ±0.25 V |
| core_ac_N.sp | the same block at zero input, code N | Y of A, B, VMID, BP, LP (each excited in turn); legs' short-circuit noise |
| filter.sp | `hyad` through the benches' fixture, codes 0, 8, 15 | the transistor f0, Q, noise, LP DC |

Cpd (2 pF) is read from benches/fixture.inc and the wire loads from cells/hyad.spice. The
parameters are written to `params.json` in the run folder (`model/params.py`; anything missing or
not a finite number fails). A bench run takes 1 min 20 s to 1 min 30 s on one core.

## 3. The model against the filter

Figures from the runs of `make model-thd`: `signoff sim signoff/hyad.toml model --corner C --out
build/model/thd-C` at tt (1.2 V, 27 C), ss (1.08 V, 0 C, MIM wcs) and ff (1.32 V, 70 C, MIM
bcs), the core extracted. The generator names the date and commit.

<!-- generated: model-bench -->
<!-- end: model-bench -->

The aim (f0 within 2%, noise within 10%) is met at the three corners. The largest error, ff at
code 0 (model 1.5% high in f0, 1.8% in Q), has not been traced; code 0 is where gmS is most
compressed, and at 70 C the fast corner's legs have the largest output conductance.

The largest noise sources at mid code (shares of power, the bench's notes) are gmF's common part
(34 to 35%), gmF's differential part (14 to 15%), gmF's BP leg's own mirror output (11 to 12%)
and gmS's common part (11%), at all three corners. The noise bench's contributor list (README)
ranks single devices; here the tails' difference and the diode loads' common half are one line.

The same bench ran at the ten crossing corners of benches/crossings.toml within `make
model-sweep` (each run fits the model and simulates the filter, as in CI):

<!-- generated: model-bench-cross -->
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
figure, and the bench outside signoff.

## 5. THD against amplitude

The model's BP distortion (`model/thd.py`): the node equations at large signal with the legs'
DC transfer curves, VMID and PDR held, RK4 at 512 steps a period, 10 periods settled and 4 kept.
The linearity row holds the transistors (the `thd` bench: 2.37% worst, at ff); these are the
model's, over the amplitude range the row does not sweep.

<!-- generated: model-thd -->
Generated by `make model-thd` (model/report.py thd), signoff sim signoff/hyad.toml model --corner tt|ss|ff, 2026-12-25, commit 9290a13. BP THD in % at the model's f0, input peak as a share of IB,F (both of gmF's tails), 30 nA ambient; harmonics 2 to 9.

| corner | code | f0 (kHz) | IB,F (nA) | 5% | 10% | 15% | 20% | 25% | 30% | 35% | 40% | 45% | 50% |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 13.7 | 75 | 0.68 | 1.37 | 2.10 | 2.88 | 3.75 | 4.76 | 5.96 | 7.39 | 9.04 | 10.84 |
| tt | 8 | 48.4 | 264 | 0.21 | 0.49 | 0.89 | 1.47 | 2.26 | 3.31 | 4.65 | 6.33 | 8.30 | 10.45 |
| tt | 15 | 74.0 | 424 | 0.14 | 0.37 | 0.74 | 1.28 | 2.04 | 3.06 | 4.39 | 6.09 | 8.15 | 10.46 |
| ss | 0 | 13.0 | 71 | 0.71 | 1.44 | 2.20 | 3.00 | 3.90 | 4.93 | 6.14 | 7.59 | 9.26 | 11.10 |
| ss | 8 | 46.8 | 252 | 0.21 | 0.49 | 0.90 | 1.48 | 2.28 | 3.33 | 4.69 | 6.39 | 8.39 | 10.59 |
| ss | 15 | 71.8 | 405 | 0.13 | 0.36 | 0.73 | 1.28 | 2.05 | 3.08 | 4.43 | 6.16 | 8.26 | 10.62 |
| ff | 0 | 15.1 | 86 | 0.61 | 1.25 | 1.93 | 2.68 | 3.55 | 4.56 | 5.76 | 7.18 | 8.78 | 10.53 |
| ff | 8 | 51.6 | 295 | 0.20 | 0.47 | 0.88 | 1.45 | 2.23 | 3.25 | 4.56 | 6.19 | 8.10 | 10.21 |
| ff | 15 | 78.0 | 472 | 0.14 | 0.38 | 0.74 | 1.28 | 2.02 | 3.01 | 4.30 | 5.95 | 7.96 | 10.23 |

![BP THD against amplitude](model_thd.png)
<!-- end: model-thd -->

## 6. f0 and Q over codes and QT at the crossings

<!-- generated: model-sweep -->
<!-- end: model-sweep -->

## 7. What was run and what was not

- Run: the bench at tt, ss and ff (section 3), `make model-thd` and `make model-sweep` once
  (sections 5 and 6), the tests.
- Not run: the bench under `signoff run` (CI runs it); the model at 1.0 V; the model's THD
  against the `thd` bench at the same code and amplitude (the bench was not run here); mismatch.
- Not modelled: HP's and LP's frequency responses (the model's output is BP; the HP and LP copies
  are fitted, Y_HPF,A, Y_HPS,B and Y_LP,B, and enter HP's and LP's DC only); VMID's and PDR's
  large-signal behaviour in THD; mismatch.
