# Hyad design notes

Each design failure met, with its cause and fix, and each attempt at a missed limit with its
figure. Figures name the run that made them: `signoff sim signoff/hyad.toml BENCH --corner C` on
the schematic, unless another run is named. Hand runs are plain ngspice decks on the kit's
models at the stated corner (not kept in the repository).

## Choices

- **gmS range (R2): twice the bias with C2 doubled, not degeneration.** gmS runs at twice gmF's
  bias, so its linear output range is twice gmF's, and C2 = 2 C1 keeps Q = 1. Degeneration by kit
  resistors does not track the DAC (second review, case 1: Q would drift from 1.22 at code 0 to
  0.88 at code 15); transistor degeneration adds two gate-source drops to the headroom stack. The
  cost is area (C2 = 14.2 pF) and a slower start-up of node B (see "Start-up" below).
- **Both stages from one cell at two multiplicities.** `hyad_ag` is one Arbel-Goldminz stage with
  three plus legs and one minus leg; gmF uses it at nu = 1, gmS at nu = 2 (every device m = 2).
- **Q-trim direction (R9, second review case 3).** One `hyad_dac` cell serves both stages; its
  static pin QDIR (tied in `hyad`) sets the sense of the trim: QDIR high gives 9 + QT ratio units
  (gmS), QDIR low gives 8 + (3 - QT) (gmF). The `tune` bench fits Q at every QT setting and prints
  qr_qtK = Q(QT = K)/Q(QT = 01).

## Failures, causes and fixes

1. **Tail imbalance: LP carried -67 nA instead of -30 nA at DC** (hand run, tt). The PMOS tails ran
   9% over the NMOS tails. Cause: the copy of TN that feeds TP's diode sat at Vds = 0.76 V against
   the diode's 0.28 V, and this NMOS's output conductance is about 30%/V even at L = 16 um (a
   sweep of w = 1.2 um, l = 16 um at fixed Vgs: 140 nA at 0.2 V, 164 nA at 1.0 V). An imbalance
   dIB between a stage's tails leaves dIB in its minus leg at balance, so it adds to the ambient
   that gmS carries and to HP's DC. Fix: a cascode on that copy (Vds ~ 0.25 V), and the core's NMOS
   tails 4% narrower than the diode (they sit at ~0.35 V). Now `resp` at tt: lp_dc_na = -32.2,
   hp_dc_na = -2.1.
2. **BP peak gain 1.10 and Q raised by excess phase** (hand run, tt, mid code). Cause: the poles
   of the diode nodes (four mirror gates of 9.6 um2 each) gave gmF and gmS about 4 degrees of lag
   at f0; the two-integrator loop turns that lag into negative damping (about
   w0 C1 sin(phi) = 0.26 uS against gmF = 2.0 uS). Fix: mirror devices of 2.4 um2 (PMOS
   0.6/4 um, NMOS 0.3/8 um): BP peak 1.03, tf_err_db 0.57 at tt. The price is mirror matching
   (about 2% and 4% per device) and flicker noise.
3. **gmS/gmF = 1.84, not 2** (hand run). Cause: width scaling of unit devices (w = 1 um against
   w = 2 um) is not linear in this kit (narrow-width effect). Fix: every ratio is a count of
   identical devices (m, or separate instances); the gmS stage and DAC use m = 2.
4. **Code units 22% over PL / 12** (hand run). Cause: the same narrow-width effect (PL was one
   w = 12 um diode, units w = 1 um). Fix: PL is ten unit devices (m = 10); each unit copies
   I(PL)/10.
5. **Code units moved with TN's voltage** (hand run): uncascoded, the PMOS units sat at 0.9 V Vsd
   against PL's 0.37 V. Fix: a PMOS cascode on each unit, biased by a replica (VKC) so that the
   unit's Vsd equals PL's.
6. **No operating point at ss, 0 C** (`noise --corner ss`: gmin and source stepping failed; the
   transient fallback left CN at 0.10 V). Cause: a zero-current state in the DAC: TP's branch
   cascode took its gate from CN, and CN's branch is fed from TP. Fix: that cascode's gate (TNG)
   comes from a branch fed by PL, which does not depend on TP. The DAC then converges directly at
   ss 0 C (hand run: TN 0.31 V, TP 0.61 V, CN 0.56 V).
7. **Bench bug: values lost between analyses.** `let` vectors live in the plot of the analysis
   that made them, so f0 measured in one AC run was gone in the next (`load` failed, "g30 out of
   interval"). Fix: carry values across analyses in `set` variables.

## Start-up (row startup, limit 200 us at code 0): attempts

The filter nodes start at 0 V and must reach VMID. B (C2 = 14.2 pF) is charged only by gmF's B
leg, which saturates at IB,F/2 (about 46 nA at code 0, tt), after A has first risen above VMID:
about 0.53 V x 14.2 pF / 46 nA = 160 us for B alone. With C2 = 2 C1 this slew time is twice that of
the C2 = C1 design, and it does not change with capacitor scale (current scales with C at fixed
f0).

| attempt | what | startup.settle_us |
|---|---|---|
| 1 | first cut, no aid | 326 (tt) |
| 2 | PMOS diode clamps (w 1 um, l 1 um) from VMID to A and to B: they conduct while a node is ~0.3 V or more below VMID, ~2 pA at VMID | 202 (tt) |
| 3 | clamps widened to w = 4 um (they release closer to VMID) | 187 (tt), 404 (ss) |

Still open at ss (pending). Next ways: the degenerated gmS with C2 = C1 (halves B's slew), or a
large-signal boost leg on gmF that only conducts when the stage is driven far out of balance.

## Noise (row noise, limit 0.3 nA at the worst corner, both temperature ends): attempts

| attempt | what | noise.in_rms_na |
|---|---|---|
| 1 | first cut | 0.287 (tt 0 C), 0.318 (tt 70 C), 0.313 (ss 70 C) |
