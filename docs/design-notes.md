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
   0.6/4 um, later 0.3/8 um in noise attempt 3; NMOS 0.3/8 um): BP peak 1.03, tf_err_db 0.57 at tt. The price is mirror matching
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

8. **f0 spread over corners twice the plan's** (`signoff run`, first whole run: f0_min 22.7 kHz at
   ff 0 C, f0_max 44.7 kHz at ss 70 C; both tuning rows missed). Cause: the DAC's ratio units
   (w = 1 um, drains at 0.8 to 1.0 V) carried 0.229, 0.176 and 0.295 of the w = 4 um master at tt,
   ss and ff (hand run): the narrow-width effect and the NMOS's output conductance both move with
   the corner. Fix: the master is four unit devices under a diode-connected replica of the units'
   cascodes, and each ratio unit has a cascode on that gate, so every unit sits at the master's
   Vds: 12.58, 12.53, 12.82 nA per unit at tt, ss, ff (hand run). The IBIAS pin now sits at
   Vgs + Vgs (0.34 V at tt).
9. **Off switches leaked 12 nA into PL at ff, 70 C** (hand run). Cause: an off NMOS switch in the
   ratio stage has its source pulled to 0 V by its unit, so Vgs = 0 on a low-threshold device.
   Longer switches (w 0.5, l 8 um) cut that but then **leaked through the gate**: a gate at VDD
   passes about 1.3 nA per um2 at ff (twelve on code switches of 4 um2 added 60 nA to TN). Fix:
   small W/L and small area: ratio-stage NMOS switches w 0.15, l 1 um; code switches w 0.5,
   l 0.13 um. PL is then within 5% of ten units at ff (hand run).
10. **Code range 4.16 against the ideal 4.75** (`tune`, tt). Causes: the DAC gives 4.53 (TN's
    diode and the core tail sit at different Vds as the code moves TN), and the pairs' gm/ID falls
    5.5% from code 0 to code 15 (hand run). Pairs widened from 4 to 8 um: range 4.27. With the
    corner factors (f0 at code 0 x1.32 at ff 0 C; at code 15 x0.82 at ss 70 C) that leaves about
    3% of total margin, so f0 was centred: code units at I(PL)/11 with C1m = 5.0 pF and
    C2 = 14.2 pF. Tried on the way: I(PL)/12 with C1m = 5.2 pF and C2 = 14.6 pF gave
    f0_max 46.8 kHz at ss 70 C (missed); I(PL)/11 gives f0_min 19.2 kHz at ff 0 C and f0_max
    52.1 kHz at ss 70 C (`tune --corner ff`, `--corner ss`), both met by about 4%.
11. **Operating point failed at some codes at ss, 0 C** (`tune --corner ss`: "not a bandpass
    response" from the post script, because ngspice's transient fallback stopped with A and B at
    0.2 and 0.07 V). Causes: A and B are GOhm nodes held only by the legs' DC feedback; the
    start-up clamps (below) made Newton fail outright. Fixes: `.nodeset` guesses for IN, B and
    VMID at 0.45 VDD in the fixture, and the clamps taken out; the ss tune then converges at every
    code and QT setting.
12. **Start-up transient aborted** ("timestep too small", node ibias, 7 us into the ramp), first
    with the clamps in and later, after noise attempt 3, without them at some corners even with
    abstol = 1e-15. The start-up deck now sets abstol = 1e-15 and rshunt = 1e12 (1 Tohm from every
    node to ground: 0.5 pA at 0.5 V, far below any current it judges) and runs at every corner.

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

The clamps broke the operating point at ss, 0 C (failure 11 above) and were taken out: with the
corner-stable DAC and the f0 centring the figure was 359 us at tt (`startup --corner tt`); after
the noise attempts and the second centring it is 317 us at tt and 293 us at ss and ff (`signoff
run` on a clean clone, commit d2c4670). Still open (pending). Next ways: the degenerated gmS with C2 = C1 (halves B's slew), or a
large-signal boost leg on gmF that only conducts when the stage is driven far out of balance.

Met by a fourth change, found in the review of the first build (S1; failure 22 below): the filter
capacitors return to VMID, so B starts at its operating point and only its small-signal settling
remains (about 2Q/w0 at code 0). Now 118 / 140 / 100 us (tt / ss / ff, every bench at the three
corners on the extracted core, `signoff sim signoff/hyad.toml ... --corner tt,ss,ff`, 2026-12-25).

## Noise (row noise, limit 0.3 nA at the worst corner, both temperature ends): attempts

| attempt | what | noise.in_rms_na |
|---|---|---|
| 1 | first cut | 0.287 (tt 0 C), 0.318 (tt 70 C), 0.313 (ss 70 C), 0.343 (ff 70 C) |
| 2 | PMOS tail path in stronger inversion: core PMOS tail and the DAC's TP diode w 4.8 -> 1.2 um (l 16 um; gm/ID 15 -> 9), the quarter copy XBCN1 w 1.2 -> 0.3 um | 0.308 (ss 70 C), 0.314 (ff 70 C) |
| 3 | as 2, and the PMOS leg mirrors and diode loads at the same area in stronger inversion: w 0.6 l 4 -> w 0.3 l 8 um (gm/ID 15.6 -> 8.4); the CP diode halved (w 0.15 um) so that the mirrors keep ~0.25 V of Vsd | 0.281 (ss 70 C), 0.286 (ff 70 C), 0.268 (tt 70 C): met |

Between attempts 1 and 2, after the DAC and f0 changes above (not aimed at noise): 0.324 nA at ss 70 C, code nearest
50 kHz (`signoff run`, second whole run).


Before attempt 3 the PMOS leg mirrors and loads carried about 42% of the noise power at ss 70 C
(thermal 66%, gate noise 19%, flicker 16% of the total). Attempt 3's price: a lower mirror pole
(function_tt 0.54 -> 0.65 dB at tt) and a compressed top code, so f0 was centred again: C1m
5.0 -> 4.75 pF and C2 14.2 -> 13.7 pF (tuning_low 19.5 kHz at ff 0 C, tuning_high 51.0 kHz at
ss 70 C, `tune --corner ff`, `--corner ss`). The whole run after these changes is the README's.

## hyad_mid and hyad_pdr: failures, causes and fixes

Figures from `signoff sim ... mid_noise` / `pdr_rin` at the named corner (block alone), or hand runs.

13. **hyad_mid at the 0.3 uA budget missed the ss noise limit.** The same pair, scaled to 0.31 uA
   at tt, read 82 nV/sqrt(Hz) at ss against the 55 nV limit (hand run).
   - Cause: the white noise is ~sqrt(4kT*1.1/(gmn+gmp)), and gm/ID is pinned at ~6 /V because
     VMID fixes VGS. Larger area only lowers the 1/f part, and a two-NMOS stack was noisier per
     ampere (hand run: 60 nV at tt at 0.58 uA).
   - Fix: run the branch at 0.97 uA (tt), 0.49 (ss), 1.52 (ff). That is inside 0.15–2 uA, and
     it costs ~0.8 uW more than the budget line.
   - Two more trials: 0.80 uA at tt read 51.8 nV at ss; 1/f from a smaller PMOS (2u/15u) read
     115 nV at 1 kHz.
14. **The bypass for a VMID corner at f0/4 does not fit.** Rout is 120 kohm at ss, so a 3.6 kHz
   corner needs 356 pF more at ss (486 tt, 558 ff).
   - That is ~0.24 mm2 of cap_cmim (0.26 at wcs), about 12x the architecture's MIM budget of
     0.02 mm2 for everything.
   - Lowering Rout instead needs ~10x the current. This is an architecture-level conflict with
     review R3's bypass rule; the block's noise limit itself is met without a bypass.
15. **hyad_pdr HP DC error from PMOS gate current.** With w=4u l=16u PMOS halves, hp_dc_na was
   −1.9 nA (tt), −1.0 (ss) and −4.3 (ff).
   - Cause: the kit's PMOS gate current, ~0.4 pA/um2 at tt and ~0.8 at ff, flows from the 16
     PMOS channels into GP. It starves the reference diode (−0.9% at tt, −1.9% at ff), and the
     mirror copies that shortfall 7 times.
   - Fix: smaller PMOS gate area (w=2u l=8u bottom, w=8u l=4u top, 48 um2 a unit). Now +0.14 /
     +0.07 / +0.66 nA.
16. **The NMOS sink's VDS dependence.** A w=4u l=16u NMOS moves from 50 to 60 nA between
   VDS = 0.16 and 0.6 V (tt), which would set a large HP error against a reference sink at a
   different VDS.
   - Fix: split-length sink units, and a reference branch that is a 1/7 replica of the main
     branch (with a 1/6 copy of the common-gate device), so both sinks sit at the same VDS.
17. **hyad_pdr did not start at ss.** In the first version the VB stack was fed from the PMOS
   mirror (GP), while the reference's cascode takes its gate from VB. That loop has a
   zero-current state. A 10 us supply-ramp transient (Ipd = 30 nA) at ss stayed dead for 400 us
   (VB 2 mV, HP −0.36 nA). At tt, HP reached only 18 nA by 400 us.
   - Trials:
     - A kick device from GP to VB (gate NB) started it, but slowly: ss had not settled in
       400 us, and its leakage from GP adds HP error.
     - A separate NB mirror branch feeding VB, plus a kick from VDD, took 182 us at ss with 5 pF
       on VB.
   - Fix: feed the stack from a long PMOS with its gate on VSS (no loop, no bias needed). It
     settles in 51 / 82 / 32 us (tt / ss / ff).
18. **PDR noise reaches node A, and the architecture's noise budget has no line for it.**
   - PDR follows VB, and PDR's noise voltage drives the photodiode's 2 pF into node A as
     sCpd*v, like VMID's sC1*v.
   - Unbypassed, VB put ~410 nV/sqrt(Hz) on PDR at 40 kHz (tt, mirror-fed stack). By hand
     estimate (flat above f0 in BP, integrated to 200 kHz) that is ~90 pA rms input-referred,
     enough on its own to push the 0.29 nA budget past the 0.3 nA noise row.
   - Fix: the quiet feeder (item 5) and 1.5 pF MIM on VB. Now 131 / 116 / 145 nV/sqrt(Hz) at
     43.5 kHz, about 30 pA rms by the same hand estimate.
   - Cost: HP at 200 kHz drops from 0.943 to 0.932, because VB no longer bootstraps the
     common-gate Cgs. More C filters more but slows the start: 5 pF took ~200 us at ss.

19. **hyad_pdr was sized on a master that the DAC no longer has.** Its sink and reference units
    (w = 4 um, l = 16 um) copy NB, and its bench made NB from one w = 4 um diode; failure 8 rebuilt
    the master as four w = 1 um units under a cascode replica. Against the real master the
    conveyor carries 0.50 / 0.54 / 0.46 uA at tt / ss / ff (0.37 / 0.34 / 0.41 on the stand-in) and
    Rin is 85 / 69 / 108 kohm (128 / 130 / 129). Found in the end-of-session review; fix: the
    pdr_rin bench now makes NB from a copy of the master stack, so the block bench sees what the top
    sees (`signoff sim ... pdr_rin --corner C`). The extra ~0.13 uA is in the power row already
    (whole runs use the top cell). Not yet done: resizing the units to the master's unit width.
20. **Bench data too coarse for the post scripts.** wrdata prints 9 significant digits by default,
    so the time column of a long transient could not show a uniform step to 1e-6 and the thd and
    sel scripts refused it. Fix: `set numdgt=15` in the transient benches.
21. **`make` stopped before printing the typical table**, because `signoff sim` exits 1 when a
    row is missed (startup at tt). Fix: the target prints the table and the exit status, and fails
    only when no table was made.

## The first build's review (S1 to S5): failures, causes and fixes

Runs: "bench run" is `signoff sim signoff/hyad.toml` of every bench at tt, ss and ff on the
extracted core, 2026-12-25; "trial" a `signoff sim` of one bench on the schematic the same day.

22. **Start-up missed, and supply ripple reached BP, because C1m and C2 returned to VSS** (S1,
    S2). A discharged C2 held B 0.55 V below its operating point, and 10 mV of supply ripple at
    32 kHz moved the diode-stack VMID by 5 mV, driving s(C1 + C2) vMID into the nodes: 18.8 nA at
    BP. Fix: both capacitors return to VMID, bottom plate (MINUS) on VMID, and a `psr` bench with
    its project row (2 nA). Start-up now 118 / 140 / 100 us, psr 1.38 / 1.42 / 1.31 nA (tt / ss /
    ff, bench run).
23. **psr stays above the 1 nA aim.** What is left enters through Cpd, which returns to PDR, not
    VMID: the conveyor holds PDR, and VMID's ripple drives sCpd (vMID - vPDR) into A. Not pursued
    in this issue (the row is 2 nA); the way on is a PDR reference that follows VMID.
24. **With the capacitors on VMID, tuning_high lost its margin** (S3). VMID's impedance now
    carries the capacitor currents; through Cpd that adds about 0.5 pF at A at the top code.
    Attempts (each with the replica of failure 25 in place):
    - trial with K = 4 always-on units and the old capacitors (C1m 4.75 pF, C2 13.7 pF):
      tuning_high 50.5 kHz at ss 70 C (QT = 11 the worst), tuning_low 19.9 kHz at ff 0 C: both
      met, neither with the 5% margin that extraction needs;
    - fix: K = 3 (range (3 + 15)/3 = 6 against 19/4 = 4.75) and f0 recentred by smaller
      capacitors, C1m 3.66 pF and C2 11.5 pF (C1 = 5.76 pF with Cpd and wiring). Trial: 57.5 kHz
      at ss 70 C, 17.4 kHz at ff 0 C; bench run on the extracted core: 57.3 and 17.2 kHz, and the
      stretch row tuning_high_1v0 is now met (54.5 kHz). Mid code moves up to 48 kHz at tt; the
      code nearest 32 kHz is now 4 (sel bench), and the load bench's 1/gmF is 570 kohm.
25. **The tails drifted apart over corners** (S4; HP's DC +3.7 / -20 / +52 nA, tt / ss / ff).
    The NMOS tail's Vds is VMID - Vgs(pair), while the copy of TN that feeds TP's diode sat at a
    Vds set by NMOS gate drops; with the NMOS's ~30%/V output conductance no width trim held at
    more than one corner. Fix: a replica of the input pair (two w 8 um l 2 um devices at IB/4
    each, gate on VMID) in that copy's drain, so it sits at the tail's own source voltage; VMID
    is routed to both DACs; the cascode XTNPC, its bias branch (TNG) and the 4% width offset of
    failure 1 are gone. No zero-current loop returns (failure 6): the replica's gate comes from
    hyad_mid. Now HP -1.0 / +0.6 / -6.7 nA and LP -31.2 / -29.5 / -37.8 nA (bench run). Planted
    fault: the replica's gates on its drain (tests/faults/circuit_replica_diode.patch) gives HP
    -15.6 nA and LP -46.6 nA at ff (trial); signoff's faults check applies it.
26. **Devices beyond the kit models' L** (S5). The tails, the DAC's TN, TP and copies, and the
    cascode-bias quarter branches used L = 16 um. Fix: each is two L = 8 um instances in series on
    one gate (same W L, so the same mismatch and flicker); the test tests/test_device_range.py
    reads every cell. The rest of the DAC, hyad_mid and hyad_pdr remain at 16 to 20 um (pending:
    kit-l-range).
27. **The thd bench read the tails by device probes in the core**, which the extraction renames.
    Fix: it reads gmF's bias in its DAC, which stays schematic: XTNPA (the NMOS tail's copy, held
    at the tail's Vds by the replica) plus XTPA (the PMOS tail's reference).
28. **The first crossings run failed at once at every corner**: the runner's snapshot of the
    project held cells, benches and signoff but not the layout, and `signoff/hyad.toml` now
    simulates the drawn core. Fix: the snapshot takes layout/ and draws the GDS inside it.
29. **hyad_mid misses its noise limit at ss, 1.08 V, 70 C** (crossings run of 2026-12-25,
    docs/crossings.md): 58.1 nV/rtHz against 55, at both MIM corners, with imid 0.50 uA. The
    three sign-off corners hold (47.5 at ss 1.08 V 0 C), so the miss is the hot end of the
    slow corner, where the stack's gm falls with mobility. Not mended yet: raising its current
    by the 15% that the noise needs moves ff 1.32 V 0 C from 1.75 uA to about 2.0 uA, the
    bound of review R10; the rework with the stack inside the kit's L range (pending:
    kit-l-range) is where it gets its margin. Listed in pending as crossings-mid-noise. The
    filter's noise row at ss 70 C stays met (0.253 nA). Also at the crossings, the tt-only row
    function_tt (<= 1 dB, read for information) reads 1.25 dB at ff 1.08 V 70 C and 1.10 dB
    at fs 1.2 V 70 C; every other row is met at all ten.

## The drawn core (hyad_vdta)

- `layout/hyad_vdta.py` (gdstk; the kit's nmos and pmos PCells made one variant at a time through
  KLayout): each stage is four bands in their own tie rings, top to bottom the PMOS mirrors over
  their cascodes (n-well on VDD), the PMOS pair ABBA with a dummy at each end (its own n-well on
  SP), the two tails side by side, and the NMOS pair (ABBA, dummies) with the NMOS cascodes over
  their mirrors (substrate ring on VSS). The diode loads sit among their legs' mirror outputs
  (O1 L1 O2 OM L2 O3). gmS is gmF's drawing at twice the units. Metal2 tracks in the channels,
  one Metal3 column a net; ports labelled on Metal3 in the top cell.
- `signoff run signoff/hyad_vdta.toml --only drc,lvs,pex` (2026-12-25): no DRC marker, LVS 64
  devices (after parallel units are merged) and 18 ports match, 463 fF of wiring; 73.9 x 119.7 um
  = 8844 um2, under the 0.01 mm2 aim.
- The specification's two kit rules, LU.b and the wide-metal spacing, are measured again by
  rules/latchup.drc and rules/widemetal.drc; kind analog takes no own decks under signoff, so
  tests/test_rules.py runs them on the drawn core and on small cases with known answers
  (pending: decks-own, a 'tool:' row).
- Planted layout fault: the PMOS pairs' n-well ring on VDD like the other PMOS wells, instead of
  on their sources SP (tests/faults/layout_pair_well_vdd.patch); LVS must refuse it.

## hyad_pdr misuse (review R8), hand runs (HP held at 0.55 V, NB from 50 nA)

- **PDR open** (anode at VSS, PDR left unconnected). The sink does not starve: the common-gate
  device feeds it from HP, and PDR stays at its normal level. The block idles with HP ≈ 0.

  | | PDR (V) | common-gate = sink current (nA) | HP (nA) | supply (uA) |
  |---|---|---|---|---|
  | tt | 0.211 | 302 | +0.23 | 0.370 |
  | ss | 0.236 | 279 | +0.18 | 0.336 |
  | ff | 0.168 | 329 | +0.90 | 0.410 |

- **PDR shorted to VSS.** The common-gate device sees VGS = VB (0.36 V tt, 0.48 ss, 0.22 ff) and
  draws 50.5 uA (tt), 82.0 uA (ss) and 20.6 uA (ff) into the HP pin from whatever holds HP. That
  is far more than review R8's ~3 uA. The block's own supply current stays 0.370 / 0.336 /
  0.409 uA: the extra current comes through the HP pin (about 28 uW from a 0.55 V hold at tt),
  not from VDD. HP is invalid.

## Kit facts met

- The kit's MOS models are stated for L up to 10 um; the core and the DAC's tail stacks now stay
  inside (failure 26); the DAC's units and master, hyad_mid and hyad_pdr still use 16 to 20 um,
  an extrapolation (sizing/gmid.py's tables run to 20 um).
- NMOS output conductance is about 30%/V even at L = 16 um; PMOS about 2%/V.
- Gate leakage about 1.3 nA/um2 with the gate at VDD at ff, 70 C (thin oxide).
- Widths do not scale currents linearly (narrow-width effect): ratios are counts of unit devices.
