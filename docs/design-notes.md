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
    Rin is 85 / 69 / 108 kohm (128 / 130 / 129). Found by reading the bench against the top cell; fix: the
    pdr_rin bench now makes NB from a copy of the master stack, so the block bench sees what the top
    sees (`signoff sim ... pdr_rin --corner C`). The extra ~0.13 uA is in the power row already
    (whole runs use the top cell). Resizing the units to the master's unit width came later (failure 32).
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
23. **psr stays above its aim**, which the architecture's budget puts below the 0.3 nA noise.
    What is left enters through Cpd, which returns to PDR, not
    VMID: the conveyor holds PDR, and VMID's ripple drives sCpd (vMID - vPDR) into A. Not pursued,
    since the row (2 nA) is met; the way on is a PDR reference that follows VMID.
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

## The rest inside the kit's L range (S5) and the conveyor on the master

Each failure met while the DAC, the mid-rail and the conveyor were restacked inside the kit
models' stated L range (review of the first build, S5), with its cause and fix. Figures name
their run: "trial" is `signoff sim signoff/hyad.toml BENCH --corner C` (or `signoff sim
benches/crossings.toml ... --corner X --at temp=T --at vdd=V` at a crossing) on the working
copy, 2026-12-25; "hand sweep" a plain ngspice deck of hyad_mid alone on the kit's corner
sections (the mid_noise bench's circuit and measures), not kept.

30. **hyad_mid cannot buy its ss, 1.08 V, 70 C noise with current** (failure 29). The noise is the white floor sqrt(4kT x 1.1 / gsum),
    gsum = gmn + gmp = 1/Rout, plus a little 1/f at 1 kHz; the limit (55 nV/rtHz) binds at ss,
    1.08 V, 70 C and the current bound (2 uA, review R10) at ff, 1.32 V, 0 C.
    - Cause: VMID ~ 0.55 V fixes both diodes' Vgs, so their inversion level is set by the supply
      and the thresholds, and size sets only the scale. Hand sweeps of the restacked pair put
      gsum at the noise corner per uA at the current corner at 3.94 to 3.99 uS/uA for every size,
      unit L (1 to 10 um) and P-to-N ratio that keeps VMID within 20 mV of 0.55 V. It rises only
      with VMID far off (4.28 at VMID 0.44 V, 4.42 at 0.67 V, tt), which would move the core's
      tails' headroom.
    - Attempts (hand sweeps, noise at ss 1.08 V 70 C / current at ff 1.32 V 0 C):
      - the old stack at L = 10 um units (W/L kept): 58.7 nV / 1.72 uA;
      - 4x the gate area (P 6400 um2, N 1600 um2), same W/L: 55.2 / 1.81: 1/f gone at 1 kHz, the
        white floor left;
      - a series kit resistor at the stack's top (rppd, 50 and 100 kohm) to soften the current's
        supply law: 54.6 / 1.72 and 55.5 / 1.58; an ideal resistor reached 4.18 and 4.58 uS/uA,
        but the kit's corners pair the high sheet resistance (wcs) with ss and the low (bcs) with
        ff, which takes the gain back (4.01 and 4.05); rhigh's corners are wider (+-25%). Dropped.
      - PMOS units each on their own well (bulk on source): 3.96 to 4.05 uS/uA. Dropped.
    - Fix: the diode pair itself, scaled to share the margin between the two bounds: P W/L 40/160
      (16 units of w 40, l 10 um), N W/L 9/200 (20 units of w 9, l 10 um); the large gate area
      keeps 1/f under the floor. Trial: 53.2 nV/rtHz at ss 1.08 V 70 C (3% under 55), 1.94 uA at
      ff 1.32 V 0 C (3% under 2), VMID 0.541 V at tt (was 0.553). Both margins are thin, and no
      sizing widens them; a wider margin needs a different mid-rail circuit (an architecture
      change, not made here).
31. **The conveyor's block bench no longer models the master it copies.** With the DAC's master
    restacked as two l = 8 um units on one gate, the pdr_rin bench still makes NB from one
    w 1 l 16 um device (m = 4), the old master. The kit's model at 16 um is an extrapolation and
    differs from two 8 um units in series: the same conveyor drew 0.288 uA on the bench's
    stand-in and 0.395 uA on a copy of the restacked master (trial and hand copy of the deck, tt),
    and its Rin read 191 against 117 kohm.
    - Cause: the bench's copy of the master (benches/pdr_rin.sp, xdm) was not restacked with the
      DAC; the bench is outside this work's files.
    - Fix: in benches/pdr_rin.sp (and the model's conveyor deck), xdm became two w 1 l 8 um m = 4
      instances in series on nb, as XMREFA and XMREFB. Figures for the conveyor below were taken
      on a copy with that change before it was made in the bench; the whole-filter benches use
      the real DAC and are not affected.
32. **hyad_pdr at its design current** (pending pdr-master-width; design notes 19). The sink and
    reference units were one w 4 l 16 um device, which carries ~1.4x four w 1 um master units
    (narrow-width effect): 0.50 uA at tt against a 0.37 uA design.
    - Fix, first try: each sink unit the master's own stack (four w 1 um units, 8 + 8 um), 7
      units as before: 0.38 to 0.42 uA over the corners and crossings, but Rin 131 kohm at ss
      1.08 V 70 C and 130 at sf 70 C (the common-gate's Rin is UT/(Ic - Ipd), highest hot), under
      10% margin to 140.
    - Fix: 10 sink units of three master units each (Ic = 30 master units, ~345 nA at tt), a
      1/10 reference, XNRC at the common-gate device's density (w 2.6 um). The reference and VB
      stack then cost less of the supply than 8 units of four: 0.39 to 0.42 uA (review R6's
      0.4 uA budget), and Rin at most 121 kohm (ss 1.08 V 70 C), 14% under 140. See the table in
      cells/hyad_pdr.spice.
33. **`signoff sim` of every bench ran 17 ngspice processes at once.** It runs benches and
    temperatures in parallel unless told otherwise. Fix: `-j 1` on every whole-bench run (two
    such runs at most at a time on the shared machine).
34. **psr and start-up lost margin with the mid-rail's gate area.** `signoff sim signoff/hyad.toml
    ... --corner C -j 1` (every bench, 2026-12-25): psr 1.64 / 1.75 nA at tt / ss (CI run of
    0592ec8: 1.38 / 1.42), start-up 118 / 164 us (118 / 140). Both rows are met.
    - Cause: the ~45 pF on VMID (was ~11 pF), mostly the P diode's gate returned to VDD, carries
      more supply ripple onto VMID, and VMID's larger capacitance settles later.
    - Not mended here: a P diode of 12 units of w 30, l 10 um (3600 um2, W/L kept) read 53.6 nV
      at ss 1.08 V 70 C in a hand sweep (53.2 with 6400 um2) and would take back part of both; it
      was not run through the benches.
35. **Planted fault on the restacked DAC.** tests/faults/circuit_replica_diode.patch regenerated
    against the new cell (`patch -p1 --dry-run` clean on a copy). On a scratch copy with the patch
    applied, `signoff sim signoff/hyad.toml resp --corner ff -j 1`: hp_dc -16.9 nA (limit
    +-10) and lp_dc -47.0 nA (-40 to -20), both missed, as the fault entry expects
    (-15.6 / -46.6 in the trial of design notes 25).

36. **A false operating point at one crossing** (`make crossings`, 2026-12-25, run at 8341327):
    q_every_code_max 1.855 at ss, 1.08 V, 0 C, MIM bcs, from code 14 alone (f0 30.1 kHz where
    codes 13 and 15 read 76.4 and 84.5). The tune deck's operating point there had VMID 32 mV
    high and LP at -263 nA, and was no solution: hyad_mid's series units carried 314 to 458 nA in
    one stack. A transient from the same state settled at the normal point (v(in) 0.4645 V).
    - Cause: the Newton iteration stopped inside its tolerance (reltol 1e-4 with vntol 1 uV)
      while far from the solution, on the 36-unit series stacks of the restacked mid-rail.
    - Fix: vntol 1 nV in signoff/hyad.toml's [spice] options (reltol 1e-5 did as well; the
      transients keep reltol 1e-4, which they need). The same deck then found the true point;
      `signoff sim benches/crossings.toml tune --corner ss_capbcs_cold --at temp=0 --at vdd=1.08`
      read q_every_code_max 1.103 and every tune row met. The whole crossings run at 976908a
      (docs/crossings.md) reads the same there, and every row at all ten crossings is met.
37. **The start-up deck stopped at ff after the top cell was restyled** ('timestep too small' at
    node ibias, 5.1 us into the supply ramp; `signoff run` of 2026-12-25 for the datasheet). The
    restyle changed only the order of the top cell's instances (the mid-rail listed before the
    core); with the old order the same deck settled in 99.6 us at ff, and then stopped at ss
    instead (9.5 us in). Neither vntol, gmin 1e-13, abstol 1e-14 nor rshunt 1e11 got it through.
    - Cause: the ramp's transient was on the edge of ngspice's step control (a nA node fed through
      1 Gohm || 1 pF as the supply rises), with a largest step of 1 us; the matrix order decided it.
    - Tried and dropped: IBIAS ramped with the supply ran at every corner but settled in 181 to
      198 us, a different start-up condition from the specification's fixed 100 nA source.
    - Fix: the deck's largest step is 0.2 us (`signoff sim ... startup --corner C`: 117.9 / 163.4 /
      99.4 us at tt / ss / ff, as before the restyle). The top cell keeps the old order too.
### Crossings of the two blocks (review R10)

`signoff sim benches/crossings.toml mid_noise --corner X --at temp=T --at vdd=V -j 1` at the ten
crossings of benches/crossings.toml, 2026-12-25 (pdr_rin on the scratch copy of failure 31):

| block | figure | worst | where | range over the ten |
|---|---|---|---|---|
| hyad_mid | vn_max (limit 55 nV/rtHz) | 53.2 | ss 1.08 V 70 C (both MIM corners) | 32.4 to 53.2 |
| hyad_mid | imid (bound 0.15 to 2 uA) | 1.94 | ff 1.32 V 0 C | 0.53 to 1.94 |
| hyad_pdr | rin at 200 kHz (limit 140 kohm) | 121 | ss 1.08 V 70 C | 99 to 121 |
| hyad_pdr | supply | 0.42 uA | ff 1.32 V 70 C | 0.39 to 0.42 |

The whole crossings run that followed (`make crossings` at 8341327, docs/crossings.md) read
the same block figures and met every row at the ten crossings but one, the false operating
point of failure 36.

### Every bench after the restacking

`signoff sim signoff/hyad.toml resp tune load thd noise power sel step startup psr mid_noise
pdr_rin --corner C -j 1` at tt, ss and ff, and `signoff sim signoff/hyad.toml spread --corner tt
-j 1` (30 fixed seeds), 2026-12-25, on the working copy: the core extracted (build/gds from `make
layout`), the DAC, conveyor and mid-rail schematic. Worst over each corner's temperatures.

| row (limit) | tt | ss | ff |
|---|---|---|---|
| tuning_low (<= 20 kHz) | 14.95 | 13.16 | 17.03 |
| tuning_high (>= 50 kHz) | 65.3 | 57.9 | 76.8 |
| q (0.8 to 1.2) | 1.054 | 1.032 | 1.076 |
| q_every_code (0.8 to 1.2) | 0.928 to 1.082 | 0.905 to 1.056 | 0.943 to 1.110 |
| qt00 / qt10 / qt11 ratios | 0.916 / 1.093 / 1.195 | 0.913 / 1.094 / 1.202 | 0.930 / 1.080 / 1.163 |
| load (< 1 dB) | 0.037 | 0.033 | 0.142 |
| thd (<= 3%) | 2.15 | 2.16 | 2.09 |
| noise (<= 0.3 nA) | 0.248 | 0.258 | 0.243 |
| power (<= 10 uW) | 5.23 | 3.97 | 7.01 |
| function_tt (<= 1 dB) | 0.78 | 0.73 | 0.86 |
| function (>= 40 dB) | 50.5 | 50.0 | 50.9 |
| stability (<= 25%) | 17.9 | 17.2 | 18.5 |
| startup (<= 200 us) | 118 | 164 | 99.6 |
| hp_dc (+-10 nA) | -1.67 | -0.01 | -6.42 |
| lp_dc (-40 to -20 nA) | -31.4 | -29.7 | -36.6 |
| psr (<= 2 nA) | 1.64 | 1.75 | 1.53 |
| mid_noise (<= 55 nV/rtHz) | 39.9 | 43.2 | 40.9 |
| pdr_rin (<= 140 kohm), committed bench | 174 (missed) | 214 (missed) | 153 (missed) |
| pdr_rin, bench with the restacked master (failure 31) | 108 | 101 | 116 |

spread (<= 8%): 1.92% at tt (1.94% at 1.0 V). thd_1pct (1%, stretch) is missed at 2.1%, as
before. The pdr_rin misses were the bench's stale copy of the master (failure 31), not the
conveyor; with the bench restacked, `signoff sim signoff/hyad.toml pdr_rin --corner ss` read
100.8 kohm.

## The model (failures 40 to 46)

For the model (`model/`) and its command
bench `model` (`benches/model/`). Runs: `signoff sim signoff/hyad.toml model --corner C --out
build/w-model/C`, 2026-12-25, on the extracted core (the DAC, conveyor and mid-rail schematic),
unless another run is named.

40. **One corner took 3 min 44 s, nearly all of it in core_ac.** Every operating point of the
    held core failed Newton and gmin stepping and ended in source stepping (39 times, about 4.5 s
    each). Cause: the noise senses were CCVS at 1e9 V/A, as in the noise bench, but here they
    sense the DC currents of the held nodes too (30 nA at A, and sums of them), so their outputs
    sat at tens of volts and Newton's first steps were far off. Fix: senses at 1 V/A (the noise
    is read in A/sqrt(Hz) directly), and one reset a code with the AC excitations moved by
    `alter ... acmag` instead of `alterparam` and a reset each: 1 min 18 s to 1 min 28 s a corner,
    the whole filter included.
41. **The core's gm read a hundred times low in AC (0.015 uS against 1.9 uS in the DC sweep).**
    Cause: a noise sense node was named `nb`, which is also the node of gmF's DAC's NB port (the
    master bias gate) in the block deck; the CCVS held NB at 1 V/A times i(vb), about 0 V, so
    both DACs were off in core_ac but not in core_dc. Fix: every sense node starts with z
    (zna, znb, ...). The deck also gives the DACs' nodes starting guesses from core_dc's sweep
    (`.nodeset`); they were added while this cause was not yet found and are kept as guesses.
42. **Model f0 9.0% and Q 9.5% low at code 0, tt** (0.6% and 0.1% at codes 8 and 15). Cause:
    gmS's compression counted twice. core_ac held B at the filter's DC point (B 29 mV below VMID
    at code 0, where gmS carries the 30 nA ambient), so its AC gmS was already compressed, and the
    model scaled it again by gm(Iout)/gm(0) = 0.83 from the DC sweep. Fix: the AC admittances are
    taken at zero input (A = B = VMID), and gm(Iout) enters once, from the DC sweeps at the DC
    point that the model solves. Then f0 within 0.11% and Q within 0.21% at tt.
43. **hyad_mid's admittance and noise were not on one frequency grid.** ngspice's `ac dec` and
    `noise dec` over the same range step differently (125.8995 Hz against 125.8925 Hz at the
    second point), so the check that the two grids agree failed. Fix: the impedance is
    interpolated (log f) onto the noise points; so for hyad_pdr.
44. **The noise split by 'pairs' and 'tails' was mislabelled.** A diode load's noise reaches its
    own side's legs only (the plus legs copy the in+ side, the minus leg the in- side), so half of
    it is differential and half common to every leg, like the tails' difference. The split
    (differential, common, each leg's own) is what the legs' sums and differences measure, and
    it matches the filter's .noise within 0.9% at tt, ss and ff; the names now say differential
    and common, not pairs and tails.
45. **The first sweep run (ss_hot) failed after 12 minutes on a warning.** The bench failed any
    log line with 'singular matrix'; the filter deck's operating point at mid code met one at an
    off DAC switch's floating node (xdut.xdf.c34c), then gmin stepping converged and every
    analysis wrote its data. Fix: the warning is not a failure; a non-zero exit, an error,
    'aborted', 'timestep too small' or 'no convergence' is, and a failed analysis leaves no data,
    which its reader refuses. The sweep also took 12 min 15 s for one corner (64 settings); its
    settings now use a coarser DC sweep (4 mV over ±0.12 V) and 5 AC points a decade, and reuse
    the three bench codes.
46. **The model reads f0 1.3 to 1.7% high at hot corners with fast NMOS** (`make model-sweep`,
    2026-12-25: ff_capwcs_hot 1.71%, ff_lowv_hot 1.42%, fs_hot 1.33%; ff at 70 C 1.53%; 0.4% or
    less at the other nine corners), worst at code 0. Within the 2% aim and the 5% row; cause not
    found yet. Found on the way: VMID's admittance into A (both minus legs) was scaled by the mean
    of the two stages' compressions instead of each stage's own; fixed after the sweep (the sweep's
    figures are from the code before it, commit 3bf303b).

## Misuse runs (failures 50 to 54)

Figures are from the first `make misuse`, at commit d03ef59 (2026-12-25, tt, ss and ff; the VDTA
core extracted, the other blocks schematic), unless a hand run is named. docs/misuse.md holds the
run at 976908a on the restacked cells (failures 30 to 32; a run at 0b466b1 read the same): with PDR tied to VSS it reads
19.7 / 38.7 / 61.7 uW in all (ff / tt / ss), and every other finding below stands. Hand runs are the misuse decks as signoff built
them, run by ngspice with one change each, not kept.

50. **PDR tied to VSS draws 18 to 49 uW** (misuse failure: over 10 uW). HP sinks 50.1 / 81.5 /
    20.2 uA (tt / ss / ff) from its load: 27.6 / 44.9 / 11.2 uW through the HP pin on top of the
    supply's 5.25 / 4.10 / 6.86 uW, which does not move. LP and BP keep their gains (1.14 and 1.07
    at tt against 1.12 and 1.05), and 41.7 us after PDR is released (two tone periods) both are
    back within 1 dB, at every corner.
    - Cause: the conveyor's common-gate device XCG (hyad_pdr; W/L 12, deep weak inversion) has
      its gate on VB and its source on PDR. Tied to VSS, PDR drops by its 0.16 to 0.22 V, so XCG's
      VGS rises by as much: its current grows by e^(dV/(n UT)), about x200, and its drain is the
      HP pin, so the load supplies it. The figures match hyad_pdr's own runs (design notes, hyad_pdr
      misuse: 50.5 / 82.0 / 20.6 uA); review R8's ~3 uA was low by about x17 at tt.
    - Not mended (the cells are not this block's). What would mend it: keep XCG's drain off the
      pin, on an internal node fed by the 7-unit PMOS source, and take HP from that node by a
      further folded copy; a grounded PDR could then take at most the sink's Ic (about 0.4 uA at
      tt) from VDD. Its price is a second fold's noise and mismatch in HP (R1's sign holds with
      two folds), and the headroom of one more cascode. Or keep R8's rule as the fix: the pin
      table says never tie PDR to VSS (docs/misuse.md, section 7).
51. **IBIAS open: the bench's photodiode drives PDR past the supply** (not a failure of the IP).
    With no bias nothing carries the 30 nA ambient, and the fixture's photodiode, an ideal current
    source with 2 pF, pulls IN to -0.15 / -0.18 V and PDR to 2.19 / 2.35 V (tt / ss) within
    300 us; at ff PDR was still rising through 1.2 V at 900 us. A real photodiode's junction
    would forward-bias at a few tenths of a volt first. The filter is dead (BP gain under 0.006),
    the supply falls to 1.04 / 0.53 / 1.80 uA, and after reconnection it is back within 1 dB in
    125 us at every corner, from these bench levels. A photodiode junction in the misuse fixture
    would give the IP's own levels; it was not added, since the runs keep the fixture of every
    bench.
52. **A floating F3 moves f0 by 20% at ss.** F3 carries only the gates of sixteen code switches;
    their gate leakage (31 pA held at VDD at tt, 1.7 pA at ss, 480 pA at ff) sets its level at
    0.62 / 0.74 / 0.46 V (tt / ss / ff). At tt and ff that is well above the switches' threshold
    and F3 reads as set (f0 48.3 and 51.2 kHz, as driven); at ss, 1.08 V and 0 C, it is near the
    threshold: f0 37.2 kHz against 46.7 driven, Q 0.945 against 1.04, supply 3.23 uA against
    3.80. Not a failure by the misuse rule (no power, no dead filter), but a pin with no level of
    its own. What would mend it (hyad_dac, not this block's): a weak pull-down on each code and
    trim pin (a long NMOS at a few nA, well above the 2 to 500 pA of leakage), so an open pin reads
    0 at every corner; or the datasheet's rule that every code pin is driven.
53. **The floating F3 drifted in the first trial.** Without the bench switch, Newton's gmin
    stepping failed and source stepping left F3 at 0.62 V (tt); the transient then drifted it to
    0.40 V in 500 us, with the BP gain falling to 0.39. Cause: the default abstol of 1 pA is the
    size of F3's whole leakage, so its charge was not held. With abstol 1e-15 (hand runs, tt,
    3 ms), F3 started at its leakage level stayed at 0.6226 V, and F3 released from 1.2 V decayed
    to 0.78 V (0.93 V at 500 us) toward it. Fix: the deck finds the level by a DC sweep of a
    switched source, floats the pin from there, and sets abstol 1e-15.
54. **The first post script read tone gains 0.7% low.** It removed each window's straight line
    before the DFT, and over whole periods a sine correlates with a ramp, so the line took part of
    the tone (a known-answer test with a cosine at gain 1 read 0.993). Fix: the line and the tone
    are fitted together by least squares (benches/misuse/post.py, tone_amp).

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

## The stretch rows

55. **thd_1pct (BP THD at most 1% at 20% of IB,F, a stretch row) is missed**: 2.09 to 2.16% in
    the signoff run of a81c9b1 (datasheet, section 4), at the lowest code with f0 >= 20 kHz. Cause,
    from the model's large-signal node equations (docs/model.md, section 5, `make model-thd` at
    1d2553c): both stages are weak-inversion pairs, whose tanh compresses enough that BP's THD at
    20% of the tail is 1.3 to 1.5% already at mid and top codes, and at the low codes
    gmS also carries the 30 nA ambient on a tail of 2 x 74 nA, so its gm is at 0.81 to 0.84 of its
    zero-input value (review R2) and THD doubles (2.7 to 3.0% at code 0). Ways on, not tried: a
    degenerated or multi-tanh pair (more area and noise per nA), or more tail current at the low
    codes (the supply has room: 5.2 of 10 uW). No attempt is recorded; the row gates nothing.

## Review of the benches: figures that a dead circuit passes

56. **Four rows could pass with the circuit not working** (found by reading the benches for a
    figure that holds without the circuit; each dead case below was a run on a scratch copy of
    d0bd3a0 with one change, `signoff sim signoff/hyad.toml BENCH --corner tt`, not kept):
    - psr: a dead filter passes no ripple; with IBIAS at 0 the deck still gave a BP ripple below
      the 2 nA row. Fix: BP's signal gain at 32 kHz first (0.747 / 0.781 / 0.691 at tt / ss / ff);
      under 0.3, bp_psr_na is not printed. With IBIAS at 0 the gain read 0.0063 and the row was
      not measured.
    - power: a dead filter draws little (0.63 uA with IBIAS at 0). Fix: the same gain check before
      power_uw; the dead case was not measured.
    - mid_noise: a VMID pulled to a rail is quiet (10 kohm from VMID to VSS: VMID 0.062 V,
      12.9 nV/rtHz, under the 55 limit). Fix: vn_max_nv only with VMID at 0.3 to 0.8 V and at
      least 0.1 uA in the branch (0.46 to 0.63 V and 0.53 to 1.69 uA at tt, ss, ff; the planted
      fault mid_pdiode_narrow sits at 0.34 to 0.39 V and 0.15 to 0.49 uA, so it still reaches the
      row); the dead case was not measured.
    - pdr_rin: PDR shorted to VSS reads Rin 0. Fix: rin_kohm only while hp_gain_1k is at least 0.9
      (0.993 to 0.998); the shorted case was not measured.
    - startup: a start-up into the wrong state settles as fast as a good one; the post script read
      only the settling time. Fix: startup.sp solves the operating point at full supply first
      (startup_op.dat) and benches/post/startup.py fails a final value more than 10 mV from it
      (op_dev_mv 0.0001 / 0.008 / 0.0002 mV at tt / ss / ff; settle_us unchanged, 117.9 / 163.4 /
      99.4 us), with tests of a known answer, both orders, a state 300 mV off and a bad file.
    The first cut of the psr check indexed the one-point AC result ('indexing a scalar'): ngspice
    stopped and the row read not measured at every corner, a failure and not a pass; the gain is
    now read whole. None of the figures of the working circuit moved (the same runs at tt, ss,
    ff). The limits
    are unchanged; each guard only withholds a figure that would otherwise come from a dead
    circuit.

## Kit facts met

- The kit's MOS models are stated for L up to 10 um; every device now stays inside (failures 26
  and 30 to 32), longer channels as series units on one gate. Two 8 um units in series are not
  the kit's 16 um device: the conveyor drew 0.288 uA on a 16 um master and 0.395 uA on the
  stacked one (failure 31).
- NMOS output conductance is about 30%/V even at L = 16 um; PMOS about 2%/V.
- Gate leakage about 1.3 nA/um2 with the gate at VDD at ff, 70 C (thin oxide).
- Widths do not scale currents linearly (narrow-width effect): ratios are counts of unit devices.

## Supply rejection (architecture 7.1, review T1)

Runs: "scratch" is ngspice on a copy of the deck that `signoff sim signoff/hyad.toml psr` builds
(the extracted core, the other cells schematic, the fixture unchanged), with one change each as
named, 2026-12-25, not kept; the unchanged scratch deck reads what signoff read (1.643 nA at tt).
Figures are BP's current at 32 kHz for 10 mV on the supply (mid code), tt / ss / ff at 27 C, 1.2 V.

57. **The three ripple paths, measured apart** (scratch at aee627c, before any change here):

    | deck | tt | ss | ff | VMID / PDR / IBIAS ripple (tt) |
    |---|---|---|---|---|
    | as built | 1.643 | 1.720 | 1.551 | 5.92 / 1.08 / 1.32 mV |
    | VMID held by 1 nF to VSS | 0.460 | 0.473 | 0.424 | 0.47 / 1.31 / 1.32 mV |
    | the fixture's 1 pF to VSS instead of VDD (pin ripple gone) | 1.795 | 1.880 | 1.697 | 5.92 / 0.74 / 0.02 mV |
    | the conveyor's VB held by 1 nF (hyad_pdr copy) | 1.629 | 1.684 | 1.553 | 5.91 / 0.36 / 1.32 mV |
    | VMID held, pin ripple gone | 0.113 | 0.128 | 0.083 | |
    | VMID held, pin ripple gone, VB held | 0.173 | 0.170 | 0.177 | |

    The paths add as phasors, and not in phase: removing the pin's ripple alone raises BP (it
    partly cancels VMID's path), and so does holding the conveyor's VB once the other two are gone
    (its share partly cancels what is left). VMID's path is about 0.22 nA per mV of VMID ripple.
    What is left with all three held (0.17 nA) comes through the core and DACs directly
    (0.47 mV still on the held VMID, the PMOS tails' and cascodes' gate lines against VDD).
58. **The IBIAS pin's ripple (path 2): the copies take a filtered master gate.** In hyad_dac the
    master's own gate is now NBM; every copy (ratio units, the VKC replica, and through the NB port
    the conveyor's sink) takes NB, which is NBM through five series replicas of one master cascode
    unit (gate on IREF, Vds ~ 0: ~12 Mohm, tracking 5 UT / 12.5 nA) onto a 2 pF MIM plus the
    copies' own gates. Scratch at 6e7a27e, VMID held by 1 nF as in 57:
    - ripple on the copies' line: gmF's DAC 702 -> 56 uV (12.6x down), gmS's DAC 703 -> 94 uV (7.5x:
      its line has no conveyor gates); with a 5 pF MIM 19x on gmF's (area 3333 um2 a DAC; not
      taken), with none 8.2x;
    - BP 0.154 / 0.168 / 0.127 nA (0.460 / 0.473 / 0.424 before), against 0.113 / 0.128 / 0.083
      with the pin's ripple removed altogether;
    - the copies' gate leakage through R offsets NB below NBM: 0.38 mV at tt, 0.94 mV at ff 27 C,
      ~1 mV at ff 70 C (90 pA on gmF's line with the conveyor, 32 pA on gmS's): about 1 to 3% less
      current in every copy, the same in both DACs and the conveyor, so Q and the ratios hold;
    - supply 4.340 uA at tt (4.360 before): the offset lowers every copy a little, and the timer
      draws nothing at rest.
    A MOS capacitor was not taken for the 2 pF: an NMOS gate at NB's 0.2 V leaks ~1 pA/um2 at ff
    70 C through R (9 mV of offset for 2 pF), and a PMOS in accumulation (well on VSS) gives only
    2.7 fF/um2 (hand deck on the kit's ff models at 70 C).
59. **The first start-up kick let NB catch the supply ramp's overshoot.** The first cut tied NB to
    NBM through a switch held on by an inverter on VMID. The diode-stack VMID rises with the supply,
    so the switch opened 5 us into the 10 us ramp, while the pin still carried the 1 pF's ramp
    current (NBM 0.217 V against 0.188 V settled); NB kept 0.204 V and relaxed through R with
    ~130 us (the copies' gates add some 5 pF to the 2 pF). `signoff sim signoff/hyad.toml startup
    --corner tt` read 158.1 us (117.9 before; ss 125.8). Fix: a timer. K rides up with the supply
    on a 1 pF MIM from VDD and one master unit discharges it, so the switch opens some 40 us after
    the master is up, with NB at NBM's settled level; K ends at VSS. (A 0.3 pF timer did not
    follow the ramp in a scratch transient: the unit drew more than the capacitor's ramp current.)
    Now 122.6 us at tt and 139.3 us at ss (163.4 before): the bias no longer starts on the pin's
    overshoot. Also found: the timer's capacitor was first named XKC, a name the cell already used
    for the VKC replica's cascode; renamed XFKC before any figure was kept.
60. **VMID's path (path 1) is not mended: the planned mid-rail misses VMID's noise by far.** A
    prototype of the plan (hand deck, kit models, not kept): an NMOS diode stack fed by PMOS copies
    (w 1 l 10 um, 48 units) of a PMOS diode on 50 nA from four master-unit copies of a filtered NB
    (10 Mohm, 5 pF), 1.4 uA, VMID 0.41 to 0.49 V, Rout 81 to 108 kohm:
    - VMID noise 560 to 830 nV/rtHz at 1 kHz over tt 27 C, ss 1.08 V 70 C, ff 1.32 V 0 C and ff
      1.08 V 70 C (limit 55). The mirror's gain of 24 over the weak-inversion master carries 24
      times the shot noise of the 1.4 uA into VMID, and NB's filter corner (~3 kHz) is above 1 kHz;
    - with the reference held ideal (PMOS gate line on 100 uF), still 109 to 141 nV/rtHz at 1 kHz
      and 73 to 96 at 10 kHz: the feed's own noise current now reaches VMID through 1/gm of the
      NMOS diode alone, where the PMOS diode of the present cell both adds its gm to VMID's
      conductance and carries its own noise (white noise power ~ (gmN + gmP)/gmN^2 against
      1/(gmN + gmP), at least twice at equal current).
    - Cause, in short: a VMID that does not follow VDD needs a feed whose current ignores VDD, and
      then VMID's noise is the feed's current noise over the NMOS diode's gm. Keeping 55 nV needs
      roughly 3 to 4 times the present mid-rail current from a feed of the master (against R10's
      2 uA and the power aim), and a master-derived feed needs its gate line filtered below
      ~100 Hz, which a series resistance cannot do under the kit's gate leakage: a PMOS gate at
      0.7 V leaks ~35 pA/um2 at ff 70 C (hand deck), volts of offset through the tens of Mohm.
    - Ways on, not tried here: a class-AB follower VMID (an NMOS follower from VDD and a PMOS
      follower to VSS, gates on quiet references; noise 4kT gamma/(gmN + gmP) as now, VDD only
      through the NMOS follower's gds, ~2%), whose NMOS gate sits near VMID + Vgs ~ 1.0 V and has
      no headroom at 1.08 V unless it runs in weak inversion; or a PDR that follows VMID (note 23),
      which is the conveyor's. The row psr stays at 2 nA; it is not tightened.

Notes 64 to 69: VMID's path (path 1), the mid-rail fed by a resistor. Runs: "mid scratch" is
plain ngspice on hyad_mid alone with the mid_noise bench's circuit and measures, plus a second
copy on 1 V AC of supply into 10.6 pF (1 pF load and Cb) for VMID's ripple; "full scratch" is a
copy of the psr deck that `signoff sim signoff/hyad.toml psr` built at 0636b2d (extracted core,
the rest schematic) with hyad_mid swapped and VMID's ripple and the tails' headroom (NMOS tail
source SN; VDD minus the PMOS tail drain SP) printed; 2026-12-25, not kept.

64. **Attempt A: an NMOS diode stack fed from VDD by a rhigh resistor** (architecture 7.1). The
    diode's gate area now returns to VSS, so it bypasses VMID instead of coupling it to VDD; the
    feed's ripple current is vdd/R, over gmN + 1/R + jwC. Figures: VMID at tt, mid current tt /
    ff 70 C, mid_noise at ss 1.08 V 70 C (limit 55), VMID's ripple at 32 kHz into 10.6 pF (mid
    scratch), psr tt / ss / ff (full scratch), headroom SN / VDD - SP at ss 0 C 1.08 V, code 8:

    | cut | NMOS diode | rhigh | VMID | uA | vn | ripple | psr (nA) | headroom (V) |
    |---|---|---|---|---|---|---|---|---|
    | diode pair (before) | 9/200, 1800 um2 | | 0.541 | 1.06 / 1.69 | 53.2 | 55 to 60% | 1.83 / 1.96 / 1.69 | 0.249 / 0.264 |
    | a1 | 20/360, 7200 um2 | 360 sq | 0.543 | 1.23 / 1.95 | 49.3 | 12 to 18% | - / 0.31 / - | 0.285 / 0.222 |
    | a5 | 24/320, 7680 um2 | 390 sq | 0.497 | 1.22 / 1.95 | 46.7 | 10 to 16% | 0.19 / 0.20 / 0.27 | 0.255 / 0.258 |
    | a4 | 30/300, 9000 um2 | 410 sq | 0.453 | 1.23 / 1.99 | 43.9 | 9 to 13% | 0.15 / 0.16 / 0.21 | 0.224 / 0.294 |

    The current follows the resistor's corner (wcs with ss, bcs with ff, TC -2300 ppm/K), not the
    thresholds, so the noise corner gets 0.9 uA where the pair had 0.54 and the noise falls; the
    largest current moves from ff 0 C to ff 70 C. VMID no longer follows the supply (15 to 18% at
    DC), so the level is a choice between the NMOS tails (cold ss) and the PMOS tails (1.0 V, hot):
    `signoff sim signoff/hyad.toml tune --corner ss --at temp=70 --at vdd=1.0` on scratch copies
    gave tuning_high_1v0 50.36 kHz with a5 and 55.33 with a4 (55.64 with the pair, datasheet), and
    `tune --corner ss` with a4 57.80 / 71.13 kHz at 70 / 0 C (69.65 at 0 C, 1.0 V). No PMOS diode
    in series was needed for the headroom. a4's W/L was kept, its resistor lengthened to 430 squares
    for the 2 uA bound (1.91 uA at ff 70 C).
65. **With 30 diode units the tune deck's operating point stopped on false points at ss 0 C.** The
    9000 um2 cut (30 units of w 30 l 10 um, rhigh as ten units) on the working copy:
    `signoff sim signoff/hyad.toml psr mid_noise resp power startup step sel thd noise tune
    --corner tt,ss,ff -j 2` at 0d796ea read psr 0.145 / 0.151 / 0.196 nA, but tune at ss 0 C failed
    at QT = 10, code 1 ("not a bandpass response"): the operating point had VMID at 0.33 V instead
    of 0.43 V, a point that is no solution (the same trap as the vntol note in signoff/hyad.toml).
    The resistor as two units moved the failure to QT = 00, code 4 (`tune --corner ss --at temp=0`
    at cc26609). Cause: the stack's 30 series nodes, each at a few mV, let Newton stop within vntol
    on a point whose units carry unequal currents. Fix: 20 units of w 20 l 10 um (W/L kept at 1/10,
    4000 um2), rhigh as one unit of 430 squares; an operating point at each of the 64 settings of
    tune at ss 0 C (full scratch) found VMID 0.431 V at all 64 (30 units: 62 of 64). Cost: ~20 pF
    less on VMID, so VMID's ripple rises (12.7 to 16.1% at 32 kHz, mid scratch) and psr with it:
    0.27 / - / 0.34 nA at tt / ss / ff (full scratch), against 0.3 aimed.
66. **Two benches cannot read the new cell, outside this work's files.**
    - noise: benches/post/noise.py stops with "line 2 has 10424 fields, header has 10624": the
      kit's resistor (r3_cmc) names its noise sources with spaces ("nr1_body 1/f noise"), so
      wrdata's header splits. The row is not measured. With the header's names joined (scratch
      copies of the 0d796ea run's data files, the same post script): in_rms_na 0.224 to 0.257 nA
      over tt, ss, ff at 0 and 70 C (limit 0.3) and 0.221 to 0.253 at 1.0 V. Fix needed in the
      post's reader or the deck's wrdata (not made here).
    - startup: at tt and ff the ramp stops with 'timestep too small' at node ibias (6.9 and 4.7 us
      in; `signoff sim signoff/hyad.toml startup --corner tt,ff` at cc26609); ss settles in 133.6 us
      (0d796ea run). A scratch copy of the tt deck with a 0.1 us largest step settles in 117.3 us,
      op_dev 0.00002 mV: a numerical stop, as in failure 37. VMID now rises through R on its own
      capacitance (~30 us) while the supply ramps in 10 us. Not mended here.
67. **The cell as kept (eea1324): 20 diode units of w 20 l 10 um on one rhigh unit of 430
    squares.** `signoff sim signoff/hyad.toml psr --corner tt,ss,ff`: psr 0.271 / 0.267 / 0.336 nA
    (1.83 / 1.96 / 1.69 before), VMID's ripple 13.0 / 11.3 / 16.5% of the supply's at 32 kHz (the
    architecture's plan said 3%; not reached). mid_noise 36.7 / 37.5 / 37.3 nV/rtHz, 44.8 at ss
    1.08 V 70 C (53.2 before), 1.91 uA at ff and 1.70 uA at ff 1.32 V 0 C (bound 2). `tune
    --corner ss`: every tune row met, tuning_high 57.24 kHz (ss 70 C), tuning_high_1v0 55.17 kHz
    (ss 70 C 1.0 V; 55.64 before). startup 118.0 / 97.6 us at tt / ff; at ss the ramp stops at
    node ibias 9.0 us in (note 66: the stop moves between corners with the cell). Not rerun on this
    cut: resp, noise, power, step, sel, thd, tune at tt and ff. The model (`signoff sim
    signoff/hyad.toml model --corner tt` at d0d8450) is within 0.49% on f0. On the 30-unit cut at
    0d796ea (note 65) they read q 1.03 to 1.08, hp_dc -6.7 to -0.5 nA, function_tt 0.87 dB, power
    5.31 uW, step 17.3 to 18.8%, sel 49.9 to 50.7 dB, thd 2.09 to 2.16%, tune f0 16.2 kHz or
    lower to 57.8 kHz or higher (tt, ff; ss 70 C), q_1v0 1.03 to 1.08. The psr row stays at 2 nA
    until the noise and startup rows run on this cell (note 66); 0.5 holds at every corner.
    Fault mid_pdiode_narrow is replaced by mid_ndiode_narrow (the diode's units at w = 2 um
    instead of 20 um): on a patched scratch copy, `signoff sim signoff/hyad.toml mid_noise
    --corner tt,ss,ff` read VMID 0.80 / 0.73 / 0.92 V, 68.8 nV/rtHz at ss and no figure at tt and
    ff (VMID outside the bench's window): the row fails at every corner.

## The core's configuration, the pin defaults and the open-pin misuse runs (architecture 7.3, review T0, T4)

61. **The core's Q row was left open by the cells that are not drawn (review T0).** The core's
    configuration listed the DAC, conveyor and mid-rail as cells without a layout, and a listed
    cell with no layout leaves every row whose deck instantiates it open, so its locked Q row
    stayed pending (hyad_vdta:spec:q) although the core itself was met. Fix: `[library] cells`
    lists only hyad_vdta; the other blocks come in as schematics through `[spice] include`, and
    the options are the whole filter's (vntol = 1e-9, as in the filter's configuration). `signoff
    run signoff/hyad_vdta.toml` at e017c9d ended SIGNOFF PASS, q 1.032 to 1.076 over tt, ss, ff;
    the pending row was removed.
62. **Open code pins (architecture 7.3, review T4): hyad_pins.** A floating F3 sat at 0.46 to
    0.74 V on gate leakage. The new cell hyad_pins pulls F3 to F0 and QT1 down and QT0 up with
    copies of the master bias: each pull-down is four series w 1 l 8 um NMOS units on NB under a
    w 1 l 1 um top (about 6 nA), and QT0's pull-up is an NMOS copy into a PMOS diode mirrored to
    the pin. Runs at 7b73ad6:
    - `signoff sim signoff/hyad.toml pins --corner C` (each pin opened in turn by `alter` of its
      10 kohm driver to 1e15 ohm, with the driver at the level opposite the default, at codes 0,
      7, 11, 13, 14, 15 with QT = 01): f0 within 0.031% and Q within 0.025% of the driven value
      at tt, ss, ff (rows pins_f0 and pins_q, 2%).
    - `signoff sim signoff/hyad.toml pins_pull --corner C` at 0 and 70 C, pins held at the rail
      opposite their default: 5.1 to 8.3 nA at tt, ss, ff (the most QT1 at ff 70 C; row pins_pull,
      20 nA; the bench withholds its figure if any pull is under 1 nA, a dead pull).
    - A scratch copy of the top without hyad_pins (not kept): the pins bench read f0 moved by up
      to 257% at tt, and at ss no bandpass at all (the row not measured): the bench catches a
      missing pull.
63. **The misuse runs of open pins were one deck for F3.** benches/misuse/pin_float.inc now holds
    the common part (the named pin's driver opened, its level at the operating point, the AC
    response and a transient); six short decks set the pin (F3, F2, F1, F0, QT1, QT0). The misuse
    table's section 6 reads them. The figures are in the misuse page, from its rerun named there.

## A grounded PDR and PDR's bias (architecture 7.1 and 7.2; failures and attempts 70 to 75)

Runs: `signoff sim signoff/hyad.toml BENCH --corner C -j 1` at the commit named (the VDTA core
extracted, the other cells schematic). "Scratch" is ngspice on a copy of the deck that such a run
built, with one change each as named, 2026-12-25, not kept; "main" is a copy of main at de13385
run the same way. Figures are tt / ss / ff unless named.

70. **PDR tied to VSS is bounded by the conveyor's own bias.** With the common gate's drain on the
    HP pin, a grounded PDR drew 19.7 / 38.7 / 61.7 uW in all at ff / tt / ss (failure 50, misuse run
    of 976908a). The common gate now drains an internal node X that 11 PMOS units feed, and HP takes
    what is left (Iu + Ipd) through a PMOS folded cascode, less one sink unit: with PDR tied to VSS
    the common gate takes at most the 11 Iu, X falls, the folded cascode cuts off and HP sinks its
    unit. The `pdr_gnd` bench (PDR tied by a 0 V source, code 8) at 16c274f reads 5.31 / 4.08 / 7.02
    uW from the supply and the HP pin together, with HP sinking 65 / 63 / 70 nA (its unit, and the
    core's HP legs carrying the ambient's -30 nA of LP) and BP's gain at 32 kHz 0.76 / 0.79 / 0.71
    (0.75 / 0.78 / 0.69 at the normal hookup, psr bench). Row pdr_gnd, at most 10 uW at every
    corner: met. The figure is withheld while BP's gain is under 0.3 (a dead filter draws little);
    the deck's measurement has its tests (tests/test_pdr_gnd.py: known answers, HP's sign both ways,
    a dead filter, a missing sense).
71. **The first cut did not start and lost its operating point.** The cut (VB feeder on a gate G
    held by 1.9 pF across its diode, a cascode on the common gate with its own gate VBC fed by 12.5
    nA into two diodes), with VB's bypass on VMID (287d47b):
    - startup at ss stopped 9.06 us into the 10 us ramp ('timestep too small', node ibias); main ran
      through. A scratch transient showed the conveyor still off at 9 us: XCF held G at VDD (VB 0.5
      mV), VBC charged the cascode gates at 12.5 nA (30 mV), the reference and the PMOS units were
      off and their inner nodes floated (pa1 64 mV above VDD);
    - noise at ss 0 C: the operating point at code 13 failed (gmin and source stepping), so f0 was
      not measured there and the row was not measured.
    Trials on the ramp at ss (scratch, each one change on the cut at aeb1941 or 287d47b): without
    XCF, the old feeder with its gate on VSS, the cascode's gate on VDD, the cell's sections in
    reverse order: each stopped at 9.0 to 9.06 us; without the HP sink, or with one sink unit fewer:
    ran past 12 us (transients of 12 us), so the stop was a marginal numerical one and not a second
    state. Fix, in two steps: the cascode removed (XCG's drain on X; the operating point at code 13,
    ss 0 C, then converged: noise 0.229 nA there, on a copy of 287d47b with that change and the kick
    below), with a kick on G (a long PMOS from G to VSS, gate on VB; b97bc1b): startup met at ss and
    tt (145.2 and 123.0 us) but stopped at ff 4.99 us into the ramp (node ibias); then XCF and the
    kick removed, since VB's 8 pF to VMID (note 73) filters what the feeder copies (16c274f):
    startup 140.7 us at ss and 99.8 us at ff (main, scratch of the same deck at ss: 139.9 us). At tt
    the same deck stops 7.15 us into the ramp ('timestep too small', node ibias), and so does main:
    `signoff sim signoff/hyad.toml startup --corner tt` on the copy of de13385 stops at 6.87 us, and
    so does that deck with main's hyad_pdr put back into this branch's cells (scratch). The tt stop
    is not this block's, but the row stays not measured at tt; ss, the slowest corner, and ff are
    met.
72. **VB followed VDD; now it follows neither VDD nor IBIAS, but that alone raised psr.** Scratch
    psr decks printing the ripple (10 mV on the supply at 32 kHz, mid code):
    - main: VB 1.10 mV (11.0% of VDD's, tt); its feeder's gate was on VSS, so its current moved with
      VDD. PDR 0.71 mV, BP 1.827 / 1.964 / 1.690 nA;
    - the cut (aeb1941, bypass on VSS): VB 0.48 / 0.50 / 0.47%, PDR 0.22 / 0.20 / 0.25 mV, but BP
      1.867 / 1.959 / 1.741 nA: PDR's ripple had been partly in phase with VMID's and cancelled part
      of the Cpd path (note 57);
    - 16c274f with hyad_pdr's VMID port held quiet (1 Gohm and 1 F from VMID, so its DC is VMID's):
      VB 0.50 / 0.53 / 0.50% of VDD's, within architecture 7.1's 3%; PDR 0.26 / 0.27 / 0.27 mV.
73. **Attempt: VB's bypass returned to VMID, so PDR follows VMID in band. Kept.** The photodiode's 2
    pF sits between IN, which follows VMID in band, and PDR, so VMID's 5.9 mV drive sCpd (vMID -
    vPDR) into A. With the bypass from VB to VMID instead of VSS, VB follows VMID above the stack's
    corner (~3 Mohm), and PDR follows VB by ~1/n. Scratch on the cut, BP at 32 kHz for the bypass's
    size: 1.5 pF 1.219 nA, 3 pF 0.788, 5 pF 0.544, 8 pF 0.422 (tt; 5 pF 0.543 / 0.552 and 8 pF 0.420
    / 0.442 at ss / ff). Kept at 8 pF (73 x 73 um, under MIM.g's 5625 um2). At 16c274f: VB follows
    VMID at 0.96, PDR at 0.87 (5.0 of 5.75 mV at tt; the body effect), vMID - vPDR 1.27 / 1.20 /
    1.37 mV against 5.7 mV, and psr 0.328 / 0.329 / 0.326 nA (`signoff sim ... psr`; main 1.827 /
    1.964 / 1.690). With the port held quiet as in note 72, the same circuit reads 1.810 / 1.890 /
    1.695 nA: the gain is the following alone. Costs:
    - NB's ripple doubles (48 to 96 uV at tt, 59 to 119 at ff): PDR's ripple reaches NB through the
      sink shields' gate-drain capacitance; it is inside the figures above;
    - noise: 0.2574 nA at ss 70 C 1.08 V, the worst corner (main 0.2571); 0.2409 at ff 70 C;
      noise_1v0 0.2537 at ss 70 C (main 0.2538) (`signoff sim ... noise --corner C` at 16c274f); the
      pdr_rin deck's vn_pdr_nv at 43.5 kHz, with VMID's port held, is 88 / 82 / 96 nV/rtHz (main's
      cell table: 129 / 113 / 144, feeder gate on VSS and 1.5 pF on VSS);
    - hyad_pdr gets a port, VMID: the top cell, benches/pdr_rin.sp and the model's pdr deck tie it
      (one line each). The model's Norton port at PDR takes VMID as AC ground, so the model does not
      carry PDR's following of VMID: the model row at tt reads 1.00% (`signoff sim ... model
      --corner tt` at b82600b; not run at ss or ff).
    - tune (`signoff sim ... tune --corner C` at b82600b): tuning_low 13.18 kHz at ss 0 C and
      16.73 at ff 0 C, tuning_high 58.36 at ss 70 C and 76.56 at ff 70 C, the Q and trim rows met,
      tuning_low_1v0 and tuning_high_1v0 met at ff (15.80 and 72.49 kHz). At ss 0 C 1.0 V the
      operating point at QT = 11, code 14 failed (gmin and source stepping); ngspice's transient
      fallback left a response that tune.py refused ('not a bandpass response'), so the two 1.0 V
      stretch rows read not measured at ss. Main (de13385) converged there (12.87 and 69.60 kHz).
      Not mended: the cause was not found (the change from main is this branch's conveyor); the
      stretch rows gate nothing, but they were met before. At tt every tune row
      is met (tuning_low 14.87, tuning_high 65.57 kHz; at 1.0 V 14.31 and 62.78).
    The row psr (2 nA) is unchanged here; 0.33 nA is above the 0.3 nA aim.
74. **The conveyor's supply is over review R6's 0.4 uA**: 0.479 / 0.468 / 0.497 uA (pdr_rin's
    ipdr_ua at 16c274f; 0.477 at ss 1.08 V 70 C), against 0.40 before. 11 Iu into X, the reference's
    Iu, VB's feeder and its diode (2 x 25 nA) and VC (12.5 nA): the folded cascode costs one PMOS
    unit more than the 10 of the sink and VC, and the strong-inversion feeder its diode. Not mended:
    a smaller Iu raises Rin, which is 121 to 127 kohm hot against R6's 140. Supply power at tt, mid
    code, 5.298 uW (`power`, 16c274f).
75. **The first cut's sizing trials were not recorded.** The cut's comments gave figures for trials
    with no run named (single w 2 l 8 um PMOS units losing 1.2% of HP at tt; w 4 l 2 um tops costing
    1.2% more at 200 kHz; an unshielded HP sink unit moving by 1.6% at 0.55 V; the reference at the
    exact density giving HP's DC -0.3 to -1.3 nA). They were rerun on the final circuit (16c274f),
    each one change on a scratch copy of the pdr_rin deck, tt / ff, against hp_gain_200k 0.927 /
    0.913, hp_comp_pct 0.05 / 0.18 and hp_dc_na -0.54 / -1.05:
    - the PMOS source as single w 2 l 8 um units into X: HP's DC +58.1 / +56.2 nA (the units no
      longer sit at the reference's Vds), hp_gain_1k 0.993 / 0.989 against 0.995 / 0.991;
    - w 4 l 2 um tops: hp_gain_200k 0.916 / 0.901 (1.2 and 1.3% lower), HP's DC +4.8 / +1.6 nA;
    - the HP sink unit without XHSC: hp_comp_pct 0.44 / 0.64, HP's DC -1.08 / -1.83 nA;
    - XNRC and XHSC at the exact density (w 2.6 um): HP's DC -0.66 / -1.40 nA.
    The cell's comments now give these figures.

## THD attempts (Hyad architecture, section 7.4; review T5)

Three attempts at the stretch row thd_1pct (BP THD at most 1% at 20% of IB,F; 2.09 to 2.16% in note
55), each on the pairs' own linearity and applied to both stages alike. Runs: `make thd-attempts`
(benches/thd_attempts/run.sh), each variant of the core on a scratch copy build/thd-attempts/NAME,
on the schematic, every corner at its own supply and temperature for thd, resp and power (run
folders run-C-a) and at 0 and 70 C for tune and noise (run-C-b). NAME base is the product's core run
the same way, so every figure below compares like with like (the product's own sign-off runs the
extracted core). base ran at 4083066, doublet and degenerated at fe57a87, agdoublet at 4437c90 (the
netlists are those committed there; the commits after fe57a87 change only the run script, the
Makefile's recipe and comments). For time, agdoublet's run-ss-b and run-ff-b were started by hand
with the run script's own commands, side by side, and then checked with `sh
benches/thd_attempts/run.sh --check agdoublet tt ss ff`. Hand runs below are scratch decks on the
kit's models (the whole top from the bench fixture, or a few devices), not kept. Not run for any
attempt: load, sel, step, startup, psr, spread (30 samples), model, pins, pins_pull and the block
rows (mid_noise, pdr_rin: their blocks are unchanged).

76. **Why the pairs, and the three shapes chosen.** A stage's output spans plus or minus one tail
    current IT (IB/2), so BP's 20% of IB,F is 0.4 of gmF's range. Weak-inversion laws (EKV,
    bulk-referenced; a scratch Python script, not kept), THD of the stage's output at a fundamental
    of 0.4 IT, and gm at rest against one plain pair's:

    | shape | gm at rest | THD at 0.4 IT | THD at 0.2 IT |
    |---|---|---|---|
    | plain pair (tanh), the product | 1 | 1.39% | 0.34% |
    | doublet: two pairs offset by a 4:1 unit count, each on half the tail | 0.64 | 0.15% | 0.04% |
    | NMOS pair on split tails, two triode devices of 2/5 the units gated by in+ and in- between the sources | 0.62 | 0.10% | 0.10% |
    | the same, PMOS, each well on its side's source (n = 1.3) | 0.68 | 0.20% | 0.03% |

    The tanh figure is note 55's 1.3 to 1.5% at mid and top codes. The triode devices' conductance
    in weak inversion follows the tail current, so the degeneration tracks every code and corner
    (kit resistors do not: the first choice under "Choices"). Attempt 3 makes the doublet from the
    stage's own N and P pairs (each 4:1 with the larger device on in+): no split tails, the DAC and
    its replica unchanged, but even orders cancel only while the N and P pairs' slope factors match.
    Each costs a third of gm per ampere, paid back by smaller C1m and C2 (note 77), not by current.
77. **The first cut's netlists failed the short op check; fixed before any run.** The whole top at
    mid code, tt (hand run):
    - doublet and degenerated: the NMOS half tails carried 62.2 nA each against 63.8 nA for the PMOS
      halves, and HP's DC read -11.2 nA, LP's -40.9 nA (project rows hp_dc within 10 nA and lp_dc
      -40 to -20 nA): both attempts would have lost two binding rows by construction. Causes: four 8
      um NMOS units in series carry only 0.976 to 0.981 of half the DAC's two-unit stack at mid code
      and 0.961 to 0.968 at code 0 (hand run, tt, ss, ff: PSP does not compose series units
      exactly), and the sub-pairs' 1.6/2 um units sat 21 to 31 mV above the 8/2 um replica's Vgs
      (narrow width), so the tails' top units lost that much Vds. Fix: the bottom NMOS unit 7 um
      (1.004 / 0.999 / 1.009 of half at mid code, tt / ss / ff, and 0.977 to 0.993 at code 0; the
      PMOS stack of four 8 um units carries 1.003 as drawn), and pair units of w 3.2 l 4 um, the
      same W/L, 1.6 to 5.7 mV above the replica's Vgs at tt, ss, ff. After: halves 63.97 nA (N) and
      63.82 nA (P), HP -0.61 nA, LP -30.3 nA.
    - agdoublet: tails 127.36 / 127.21 nA (base 127.56 / 127.20), HP -2.0 nA, LP -31.8 nA; the in+
      devices carry 100.7 nA and the in- devices 26.7 nA (0.79 / 0.21 of the tail, planned 0.8 /
      0.2). The in- side's diode-load cascode XMNC2 sits at Vds 16 mV (in triode: its diode at 27 nA
      has 50 mV less Vgs than CN was set for at 65 nA); left as drawn, see note 80.
    - Capacitors: with the product's C1m and C2, f0 at mid code, tt, read 32.0 / 30.0 / 33.0 kHz
      (doublet / degenerated / agdoublet; base 48.58), 0.659 / 0.618 / 0.680 of base. A first
      scaling gave 47.3 / 46.8 / 47.7 kHz; fitting 1/f0 against C1m + a from the two runs, C1m and
      C2 of 32.5 and 70.2 um, 29.6 and 67.6 um, 34.1 and 71.6 um give 48.52 / 48.48 / 48.53 kHz
      (hand AC runs). At code 0 the variants read 14.19 / 14.37 / 14.15 kHz against 13.62 (3.9 to
      5.5% up: gmS is less compressed by the ambient), at code 15 within 0.7%. All C2 units are
      under MIM.g's 5625 um2.

    The figures of notes 78 to 80, per corner: THD (thd_pct, the worse of mid code and the low code;
    the low code is 2 everywhere), f0 and Q at mid code and Q at code 0 (resp), the tuning ends
    (tune: the higher f0_min and the lower f0_max of 0 and 70 C), Q over the 16 codes, noise (the
    worse of 0 and 70 C), HP and LP at DC, power. A dash is a figure not measured (note 81). The
    Q-trim ratios stay 0.913 to 0.931, 1.078 to 1.095 and 1.161 to 1.202 in every run.

    | core | corner | THD % (mid / low) | f0 kHz | Q | Q code 0 | f0_min / f0_max kHz | Q over codes | noise nA | HP / LP DC nA | power uW |
    |---|---|---|---|---|---|---|---|---|---|---|
    | base | tt | 2.05 (1.56 / 2.05) | 48.5 | 1.050 | 0.929 | 14.98 / 65.5 | 0.928 to 1.077 | 0.249 | -0.67 / -30.4 | 5.21 |
    | base | ss | 2.06 (1.55 / 2.06) | 47.2 | 1.027 | 0.904 | - (10.92 / 58.0 at 70 C) | - (0.909 to 1.048 at 70 C) | 0.260 | 1.25 / -28.4 | 3.97 |
    | base | ff | 1.98 (1.48 / 1.98) | 50.9 | 1.075 | 0.945 | 16.88 / 76.6 | 0.945 to 1.108 | 0.243 | -5.62 / -35.8 | 6.95 |
    | doublet | tt | 0.90 (0.70 / 0.90) | 48.5 | 1.048 | 0.992 | 15.48 / 65.9 | 0.989 to 1.067 | 0.252 | -0.61 / -30.3 | 5.22 |
    | doublet | ss | 0.82 (0.64 / 0.82) | 47.8 | 1.016 | 0.962 | 13.95 / 59.3 (11.48 at 70 C) | 0.962 to 1.031 | - (0.264 at 70 C) | 3.23 / -26.5 | 3.99 |
    | doublet | ff | 1.03 (0.76 / 1.03) | 50.2 | 1.081 | 1.016 | 17.12 / 75.7 | 1.016 to 1.106 | 0.244 | -6.56 / -36.7 | 6.95 |
    | degenerated | tt | 0.60 (0.40 / 0.60) | 48.4 | 1.050 | 1.014 | 15.58 / 66.6 | 1.009 to 1.066 | 0.253 | -0.60 / -30.3 | 5.22 |
    | degenerated | ss | 0.53 (0.36 / 0.53) | 48.3 | 1.016 | 0.980 | 14.23 / 60.9 (11.82 / 60.9 at 70 C) | 0.978 to 1.029 | 0.256 | 3.22 / -26.5 | 3.99 |
    | degenerated | ff | 0.79 (0.50 / 0.79) | 49.8 | 1.085 | 1.041 | 16.99 / 75.4 | 1.041 to 1.106 | 0.244 | -6.54 / -36.7 | 6.95 |
    | agdoublet | tt | 0.87 (0.86 / 0.87) | 48.5 | 1.034 | 0.977 | 15.40 / 66.4 | 0.970 to 1.055 | 0.252 | -2.04 / -31.8 | 5.47 |
    | agdoublet | ss | 0.99 (0.93 / 0.99) | 47.6 | 1.003 | 0.943 | 13.75 / 57.1 (11.37 / 57.1 at 70 C) | 0.943 to 1.019 | 0.262 | -0.19 / -29.8 | 4.20 |
    | agdoublet | ff | 0.90 (0.90 / 0.83) | 50.5 | 1.062 | 0.996 | 17.19 / 76.6 | 0.996 to 1.093 | 0.243 | -10.02 / -40.4 | 7.26 |

78. **Attempt 1, the doublet (benches/thd_attempts/doublet.spice): 0.82 to 1.03%, missed at ff.**
    Each polarity of each stage is two sub-pairs on half tails (four-unit stacks on TN and TP), one
    with 4 units on in+ and 1 on in-, the other the reverse; C1m 1.58 pF, C2 7.39 pF. Against base,
    THD falls 2.3 times (2.05 to 0.90% at tt, 2.06 to 0.82 at ss, 1.98 to 1.03 at ff), and Q at code
    0 rises from 0.90-0.95 to 0.96-1.02: gmS keeps its gm under the ambient. Noise moves by at most
    0.004 nA, power by 0.01 uW, HP and LP's DC by at most 2 nA (HP 3.23 nA at ss, the split tails'
    0.4% there), f0_min rises 0.24 to 0.56 kHz (17.12 at ff against the 20 kHz row) and f0_max stays
    within 2.2%. Why it misses: the mid code reads 0.64 to 0.76% where the doublet's shape alone
    gives 0.15% (note 76), so most of what is left is not the pairs' shape. Taken in quadrature, at
    tt the rest adds 0.68% here and 0.71% in base (1.56% against tanh's 1.39%): the loads, mirrors,
    legs and the loop distort about as much in both, and that alone is 0.7% of the 1%. The low code
    adds 0.2 to 0.27% (the ambient on gmS), and ff, the highest tail currents, is the worst. Not
    tried: another unit ratio (the 4:1 offset, nUT ln 4, is the ideal only in weak inversion). Runs:
    build/thd-attempts/doublet/run-{tt,ss,ff}-{a,b}.
79. **Attempt 2, the degenerated pairs (benches/thd_attempts/degenerated.spice): 0.53 to 0.79%, the
    row met at tt, ss and ff.** Each input device (5 units) on its own half tail; between the split
    sources two triode devices of 2 units, one gated by in+ and one by in-; PMOS alike, each well on
    its side's source. C1m 1.31 pF, C2 6.86 pF. THD falls 2.5 to 3.9 times against base (0.60 / 0.53
    / 0.79% at tt / ss / ff; mid code 0.40 / 0.36 / 0.50%), Q at code 0 rises to 0.98 to 1.04. Why
    it reaches 1%: each polarity is linear by itself (its triode conductance follows its own tail,
    so the shape holds at every code and corner), where attempt 3 needs the N and P pairs to match;
    what is left at mid code is mostly outside the pairs, as in note 78, and the ambient adds 0.17
    to 0.29% at the low code. It reads about 0.3% under the doublet at every corner, more than the
    ideal shapes' 0.05% apart (note 76): in quadrature the rest of the stage adds 0.37% at tt here
    against 0.68% in the doublet. Why the same loads and legs distort less behind these pairs was
    not analysed. Rows that move: HP's DC 3.22 nA at ss (base 1.25; the split tails' 0.4%);
    function_tt 0.764 dB at tt against 1 (base 0.652), and 1.14 dB at ss and 0.88 at ff (base 0.62
    and 0.91; the row is judged at tt alone): the source nodes and the larger input devices add
    phase. Costs: gate area 179 um2 a polarity at nu = 1 against 32 (14 units of 12.8 um2) plus a
    second tail stack, so the drawn core is redrawn; C1m and C2 together 8.2 pF against 15.2 (MIM
    area freed); and HP's gain above f0, -(C1 - Cpd)/C1, falls from 0.65 to 0.41, since Cpd is now
    0.59 of C1 (the datasheet's HP curve and any design that uses HP would change). Against base, Q
    stays within 0.011, noise within 0.004 nA and power within 0.01 uW; f0_min rises 0.1 to 0.9 kHz
    (16.99 kHz at ff against the 20 kHz row) and f0_max moves by at most 3 kHz (60.9 kHz at ss 70 C
    against 50). Runs: build/thd-attempts/degenerated/run-{tt,ss,ff}-{a,b}. The rows load, function
    (sel), stability (step), startup and psr were not run on it: `sh benches/thd_attempts/run.sh
    --extra degenerated 1 tt ss ff` was started at 4437c90 and stopped in its first bench to leave
    the machine to attempt 3's runs.
80. **Attempt 3, the N and P pairs as one doublet (benches/thd_attempts/agdoublet.spice): 0.87 to
    0.99%, but two binding rows lost.** Each pair's in+ device is 4 units and its in- device 1 (w 4
    l 2.5 um), so the NMOS pair sits offset by +nUT ln 4 and the PMOS pair by -nUT ln 4 and the legs
    sum them; tails, DAC and replica as in the product. C1m 1.74 pF, C2 7.69 pF. THD 0.87 / 0.99 /
    0.90% at tt / ss / ff (mid code 0.86 / 0.93 / 0.90), Q at code 0 0.94 to 1.00. Lost: function_tt
    at tt, 1.038 dB against 1 (base 0.652; ss 1.58, ff 2.39 against base's 0.62 and 0.91), and at ff
    hp_dc -10.02 nA and lp_dc -40.43 nA (rows within 10 nA and -40 to -20 nA; base -5.62 and -35.8).
    Power 5.47 / 4.20 / 7.26 uW (base 5.21 / 3.97 / 6.95): every leg now carries the in+ devices'
    0.8 of the tail, not half. Tuning, Q over the codes, the Q-trim ratios and noise stay met at
    every corner (f0_min 17.19 kHz at ff, f0_max 57.1 kHz at ss 70 C, noise 0.262 nA at worst).
    Cause of both losses: each stage's loads run at 0.8 and 0.2 of the tail instead of 0.5 each. The
    in- side's cascoded diodes at 27 nA have 2.4 times less gm, so their poles fall from about 1 MHz
    to about 0.4 MHz (an estimate: gm follows the current in weak inversion), and that excess phase
    in the minus legs, which close both loops, bends LP, BP and HP away from the biquad; and their
    cascode XMNC2 falls into triode (note 77, hand run at tt), so the in- diode and its minus-leg
    copy sit 34 mV apart in Vds (12 mV in base), the likely source of HP's 4.4 nA more at ff. Why
    THD stays near 1%: the two halves of this doublet are different devices. At the operating point
    (hand run, tt) the NMOS pair runs at gm/ID 32 and the PMOS pair at 30.2 (slope factors 6%
    apart), so the two offset tanh are not the same width; in the weak-inversion law of note 76 a 3%
    mismatch alone gives 0.46% and 6% gives 0.86% (scratch script), which is what the mid code reads
    (0.86 to 0.93%); it also leaves even orders. Runs:
    build/thd-attempts/agdoublet/run-{tt,ss,ff}-{a,b}.
81. **Outcome, and a false operating point met at ss 0 C.** Best: attempt 2, the degenerated pairs,
    0.79% at worst (ff), the only one under 1% that loses no row run here; attempt 1 is next (1.03%
    at ff); attempt 3 reads under 1% (0.99% at ss) but loses function_tt and, at ff, hp_dc and
    lp_dc. The product's cell is unchanged. Attempt 2 is a candidate only: load, sel, step, startup,
    psr, spread (30 samples), model, pins and pins_pull were not run on it, its core is not drawn
    (every product row runs the extracted core), and HP's gain changes (note 79). Failure met in the
    runs, not mended here: on the schematic at ss, 0 C, 1.08 V, the operating point failed at one
    setting in base (tune, QT = 10, code 1) and in attempt 1 (noise's search, code 7). Newton, gmin
    stepping and source stepping all failed, ngspice's transient operating point "finished
    successfully" on a dead state (BP gain 2e-4 in base), tune.py rejected the curve ("not a
    bandpass response") and noise's f0 measure found nothing, so those rows read not measured rather
    than a figure, and `make thd-attempts` failed on them as it should. Cause: a failed operating
    point at one code of a sweep, the kind that the configuration's vntol comment records at another
    crossing; it depends on the netlist (attempt 2's identical runs converged everywhere). Whether
    the extracted core meets it at ss 0 C was not run. The benches and options are not changed here;
    the table under note 77 gives the 70 C figures at ss where 0 C is missing.

## Merging the receiver-hardening blocks

82. **The start-up deck stopped at tt once the pins cell and the DAC's filtered gate were both in**
    ('timestep too small' at node ibias, 6.87 us into the 10 us ramp; `signoff sim
    signoff/hyad.toml startup --corner tt` at de13385). Each change alone ran through (122.6 us
    with the filtered gate at d512e26, 117.9 us with the pins cell at a689fdb, the same command),
    so it was failure 37 again: the ramp on the edge of ngspice's step control at the nA node
    IBIAS. On a scratch copy of the run's deck: gmin 1e-13 stopped too; the pins cell listed first
    in the top cell, a largest step of 0.25 us, or one of 0.1 us each ran through, all three at
    122.8 us. Fix: a largest step of 0.1 us (the numerical cause, not an order that happens to
    work); the same command then read 122.81 us at tt, 72 s a corner.
83. **The noise row and the datasheet's noise curve could not read the resistor-fed mid-rail's
    runs** (note 66): the kit's rhigh names its noise sources with spaces ("nr1_body 1/f noise"),
    wrdata's header splits them, and benches/post/noise.py, then datasheet/plots.py (`make
    datasheet` at 200af52 stopped there after its sign-off had passed), read more names than
    fields. Fix: the noise files' reader (benches/post/hyadpost.py, used by both) joins a header
    token that opens no vector name (onoise_, inoise_ or the scale) to the name before it; tests
    of a resistor's split sources, a name with no prefix and a split that leaves a field over, and
    of the plots' table. The post script on the saved data of `signoff sim signoff/hyad.toml
    noise --corner tt` then printed its figures, and the signoff run of 200af52 read the row
    (0.257 nA worst at ss 70 C 1.08 V).
84. **psr rose to 1.96 nA at ss when the pins cell and the filtered DAC gate were merged**
    (0636b2d, against the 2 nA row then; 1.72 before; design notes 64's table), a near miss not
    analysed at the time. It was not pursued: the resistor-fed mid-rail and the VMID-following
    PDR took psr to 0.048 to 0.082 nA (signoff run of 200af52), and the row is now 0.5 nA.

## The DACs drawn (Hyad architecture, 7.5)

85. **The DAC drawn as two cells** (layout/hyad_dac.py at 914f960): hyad_dac (nu = 1) is
    40.28 x 170.44 um (6865 um2, 224 devices), hyad_dac2 (nu = 2) 40.28 x 233.94 um (9423 um2, 295
    devices). Every unit is one strip of its 16 um copy and its 1 um cascode on one diffusion, all
    w = 1 um. The NMOS array holds the master's four units in its two middle rows and the fifteen
    ratio units with XKS in mirror pairs about the centre; the PMOS array holds PL's eleven
    units, the code units and the VKC replica in mirror pairs, each weight's pairs spread through
    the array (F1, F2, F3 and PL centred; K, F0 and the replica pair off next to the centre);
    a dummy row at each end of both arrays; channel heights paired about the centre. In hyad_dac2
    a code unit's two copies share a row, joined at both midpoints and at the output. The MIMs
    XFC and XFKC lie over the PMOS array and the switches. `signoff run
    build/scratch/hyad_dacs.toml --only drc,lvs` (a scratch copy of signoff/hyad_vdta.toml with
    cells hyad_dac and hyad_dac2 and the other cells' schematics included): PASS for drc and lvs
    on both; rules/latchup.drc and rules/widemetal.drc: no marker on either (tests/test_rules.py).
86. **The first DRC runs failed on two small shapes.** hyad_dac: three M1.d markers (Metal1 area
    under 0.09 um2) on the inner contacts of the 0.15 and 0.3 um wide strips that carry no pin,
    where the kit's dog-bone contact has 0.16 x 0.26 um of Metal1; fix: a 0.32 um Metal1 square
    on each such contact. hyad_dac2: twelve CntB.a1 markers (contacts 0.165 um long) on the tie
    rings: the shared ring spaces its contacts evenly at 0.5 um or a little more, and on a side
    that is no whole number of 0.5 um long some centres fall off the 5 nm grid; fix: every band's
    width and height chosen so that each ring side is a whole number of 0.5 um (hyad_dac passed
    by chance before). The ring in the shared module could round its pitch itself.
87. **hyad_dac2's LVS against its wrapper** (cells/hyad_dac2.spice: one hyad_dac at nu = 2).
    With hyad_dac2 the only listed cell and cells/hyad_dac.spice among the included schematics,
    lvs stopped: "the schematic of hyad_dac2 has no .subckt hyad_dac". It matches (214 devices
    after parallel merging, nu = 2 passed through) in two forms: with `.include hyad_dac.spice`
    in the wrapper, or as the plain wrapper when hyad_dac is a listed cell too, as in
    signoff/hyad.toml. The plain wrapper is kept: an include in it would define hyad_dac twice in
    every deck that already brings the DAC in.
88. **Schematic changes for the layout** (cells/hyad_dac.spice). The master's XMREFA/B (m = 4)
    are four stacks XMREF1A/B to XMREF4A/B, and PL's XPLA/B (m = 11) eleven stacks XPL1A/B to
    XPL11A/B, each stack with its own midpoint, since LVS multiplies only by m; XMREFC (m = 4,
    parallel) stays. The code units', tails' and bias stacks' m = {nu} stay: hyad_dac2's layout
    joins their midpoints instead, so the m = 2 devices merge. The dac bench at tt on the
    schematic read the same with and without the change (itail0_na 31.883 both, itail15_na
    173.43 against 173.44 on a scratch copy of 82a9a62). The planted fault's patch
    (tests/faults/circuit_replica_diode.patch) follows the new line numbers; on a patched scratch
    copy `signoff sim signoff/hyad.toml resp --corner ff --schematic` still missed hp_dc
    (-24.76 nA).
89. **The dac bench's DC sweep stopped on a false point** (benches/dac.sp, first form: one
    `dc` of the code source, each code continued from the one before). At tt 70 C code 11 read
    132.1 nA, one unit short of its own operating point (142.1 nA, as the same deck swept
    downward gave), so the worst step read 107% and monotonic 0; every other run was smooth.
    Fix: each code from its own `op`. Figures at d81ea17, the same at 914f960 (`signoff sim
    build/scratch/hyad_dac.toml dac --corner C [--at temp=T] [--schematic] -j 2`; the bench is
    in no project configuration yet, so the schematic runs use the scratch configuration with
    --schematic):

    | run                   | itail0_na | itail15_na | dac_range | dac_step_err_pct | monotonic |
    |-----------------------|-----------|------------|-----------|------------------|-----------|
    | schematic tt 27 C     | 31.88     | 173.43     | 5.440     | 9.30             | 1         |
    | schematic tt 0 C      | 31.52     | 171.64     | 5.445     | 9.31             | 1         |
    | schematic tt 70 C     | 32.78     | 178.21     | 5.437     | 9.10             | 1         |
    | schematic ss 0 C      | 30.55     | 162.66     | 5.324     | 11.67            | 1         |
    | schematic ss 70 C     | 30.96     | 161.34     | 5.211     | 13.54            | 1         |
    | schematic ff 0 C      | 32.82     | 185.52     | 5.653     | 5.74             | 1         |
    | schematic ff 70 C     | 36.36     | 205.01     | 5.638     | 5.00             | 1         |
    | extracted tt 27 C     | 31.88     | 173.44     | 5.440     | 9.30             | 1         |
    | extracted ss 0 C      | 30.55     | 162.66     | 5.324     | 11.67            | 1         |
    | extracted ff 70 C     | 36.36     | 204.98     | 5.638     | 5.00             | 1         |

    The extraction moves no figure by more than 0.02% (a DC bench: the wiring's capacitance does
    not enter). The range stays under the planned 6 (18/3) because the bench holds the load's drain
    at a fixed VMID - 0.35 V while TN's diode voltage rises with the code: the copy falls behind
    at the high codes (steps from 10.3 down to 8.6 nA at tt), and that bow is the step error.
    The PMOS tail copy reads 5.65 to 5.82 (itp15_na over itp0_na). hyad_dac2 on a scratch copy of
    the deck (QDIR on VDD, loads at m = 2) read 63.69 / 346.6 nA at tt, range 5.44, on both its
    schematic and its extraction.
    The bench's own checks, on scratch copies of the deck at tt (schematic): IREF at 0 instead
    of 50 nA printed no figure (code 0 at 0.21 nA); F0 and F1 swapped read a worst step of 208%
    and monotonic 0 (range unchanged); the code pins inverted read range 0.18, monotonic 0 and,
    since the mean step was then negative, would have read a worst step of 0%: the deck now
    divides by the mean step's size and prints no worst step when code 15 gives no more than
    code 0.

100. **The DACs reshaped to the macro's row height** (layout/hyad_dac.py at 23ab181). The
    macro puts every block in one row about 120 um tall (the core 119.7 um); the first cut's bands
    stood in one column, 170.4 um (hyad_dac) and 233.9 um (hyad_dac2) tall. The bands now stand in
    stacks side by side, each band in its own tie ring as before, and a channel of Metal2 tracks
    under the stacks joins a net's Metal3 columns in different stacks; a port runs down to its pin
    from one of its columns. hyad_dac: PA over NS | NA over NO over PS, 82.48 x 96.73 um (7978
    um2, 224 devices). hyad_dac2: the PMOS array folded into two halves of 12 rows (PAL over PS |
    PAR over NS | NA over NO), 124.47 x 101.23 um (12599 um2, 307 devices: each half has its own
    two dummy rows, 12 devices more than the first cut). A row's mirror partner of the first cut
    stands in the other half at the mirror place (PAL row r with PAR row 11 - r), a point
    reflection about the centre of the two halves, and both halves take the same channel
    heights. Centroids of the strips' centres on the script's placement, against the array's
    centre: hyad_dac2's F0 to F3 and K within 0.02 um in x and y (first cut, 4ee1f74: F0 2.44 um
    and K 0.80 um off in y), PL 0.98 and 0.70 um off (first cut 0.93 and 1.06), the replica KR
    11.4 and 7.6 um (first cut 9.7 and 11.5). hyad_dac's PMOS array and both NMOS arrays are the
    first cut's rows, unchanged (the master within 0.03 um). The MIMs lie over the NA and NO stack (Metal5 plates:
    XFC 42.40, -37.16 to 80.10, 0.54 and XFKC 42.40, -64.76 to 69.40, -37.76 in hyad_dac; 84.60,
    -37.16 to 122.30, 0.54 and 84.60, -64.76 to 111.60, -37.76 in hyad_dac2). `signoff run
    build/scratch/hyad_dacs.toml --only drc,lvs` (a scratch copy of signoff/hyad_vdta.toml with
    cells hyad_dac and hyad_dac2, the other cells' schematics included): PASS for drc and lvs
    (214 devices each after merging, matched uniquely); rules/latchup.drc and rules/widemetal.drc:
    no item on either GDS. The dac bench on the extraction (`signoff sim
    build/scratch/hyad_dacs.toml dac --corner C -j 2`) against the schematic (the same with
    --schematic; the bench is in no project configuration); hyad_dac2 on a scratch copy of the
    deck (QDIR on VDD, tail copies at m = 2), as in note 89:

    | run                    | itail0_na | itail15_na | dac_range | dac_step_err_pct | monotonic |
    |------------------------|-----------|------------|-----------|------------------|-----------|
    | hyad_dac schematic tt  | 31.883    | 173.43     | 5.4397    | 9.2972           | 1         |
    | hyad_dac extracted tt  | 31.884    | 173.44     | 5.4397    | 9.2984           | 1         |
    | hyad_dac schematic ss  | 30.550    | 162.66     | 5.3243    | 11.674           | 1         |
    | hyad_dac extracted ss  | 30.550    | 162.66     | 5.3243    | 11.675           | 1         |
    | hyad_dac schematic ff  | 36.362    | 205.01     | 5.6380    | 5.0008           | 1         |
    | hyad_dac extracted ff  | 36.356    | 204.98     | 5.6381    | 4.9999           | 1         |
    | hyad_dac2 schematic tt | 63.685    | 346.59     | 5.4423    | 9.2498           | 1         |
    | hyad_dac2 extracted tt | 63.691    | 346.62     | 5.4422    | 9.2531           | 1         |
    | hyad_dac2 schematic ss | 61.075    | 325.24     | 5.3254    | 11.655           | 1         |
    | hyad_dac2 extracted ss | 61.076    | 325.25     | 5.3253    | 11.656           | 1         |
    | hyad_dac2 schematic ff | 71.412    | 403.99     | 5.6571    | 4.8460           | 1         |
    | hyad_dac2 extracted ff | 71.415    | 403.99     | 5.6570    | 4.8413           | 1         |

    No figure moves by more than 0.1% (a DC bench). Only the corners' own temperatures were run
    (tt 27 C, ss 0 C, ff 70 C), not the other temperature ends. tests/test_rules.py's
    test_macro_is_clean and the pdr, mid and pins cases of test_block_is_clean fail on this branch
    because their layout scripts are not on it; the macro was not drawn with the new DACs.
101. **Attempt: hyad_dac's first stacking** (layout/hyad_dac.py at e1a61c8): PA over NS over PS
    | NA over NO gave 82.27 x 105.43 um (8673 um2): the PA stack (92.6 um of bands) stood 19 um
    over the NMOS stack, and the channel under them took 22 Metal2 tracks (about 13 um), since
    most of the switches' and units' nets cross between the stacks (20 tracks now). PS moved under NO evens the
    stacks (78.4 and 83.1 um of bands): 82.48 x 96.73 um (7978 um2), clean in DRC, LVS and both
    rule scripts.
102. **Failure: the first fold of hyad_dac2 put the odd units off centre** (layout/hyad_dac.py
    at e1a61c8). The first cut paired the two odd units (K's third and F0, each a whole row of
    two copies) in the two rows next to the centre, one row pitch (about 2.2 um) off in y. Folded
    into two halves, that central pair of rows went to different halves, so F0's centroid stood
    21.1 um off the array's centre in x (2.4 um in y) and K's 7.0 um (0.8 um in y), on the
    script's placement. Cause: the fold maps a row's mirror partner to the other half, and an odd
    unit has no partner of its own. Fix: the two central rows hold one copy of each of the two
    units, crosswise (K | F0 and F0 | K), so each unit's two copies stand at mirror places
    about the centre; their midpoints and sources join through the channel under the stacks (27
    tracks instead of 23, 3.9 um more height). Both now within 0.02 um of the centre (note 100).

## The mid-rail and pin defaults drawn (Hyad architecture, 7.5)

95. **hyad_mid drawn** (`layout/hyad_mid.py`, gdstk with the kit's PCells): the twenty diode units
    (w 20, l 10, ng 4) a finger row each, in two columns of ten inside one substrate ring, XN1 to
    XN10 down the left column and XN11 to XN20 up the right one, so that each series node is one
    Metal1 track between two rows; each row's fingers joined by a poly bar, contacted between the
    columns onto one Metal2 VMID column. A row's middle is 21 um from the ring's sides, so a
    substrate tie crosses the ring under row level 5 (LU.b). XR1 is the kit's rhigh PCell in eight
    straight serial segments of 53.75 um, in its own substrate ring. 106.5 x 70.8 um = 7541 um2
    (4000 um2 of it gate). `signoff run build/scratch/hyad_mid.toml --only drc,lvs` (scratch copy
    of the core's configuration listing only hyad_mid, the other cells as schematics; 2026-12-25,
    at 7470abd): DRC and LVS PASS; rules/latchup.drc and rules/widemetal.drc: no marker.
96. **The first LVS of hyad_mid counted 22 devices against 20, and DRC found three Metal1
    notches.** XN20's source stubs stopped at 0.15 um inside the ring's inner edge, but the ring's
    Metal1 centre line lies 0.15 um outside it: the stubs ended 0.17 um short of the ring (M1.b
    at each), XN20's source floated, and netgen could not merge that unit's fingers into the
    stack. Fix: the stubs run to the ring's Metal1 centre line; DRC and LVS then passed.
97. **The feed resistor's length and the extracted mid-rail.** `signoff extract
    build/scratch/hyad_mid.toml hyad_mid` reads the eight segments as eight rhigh of w 1, l 53.75,
    b 0: 430 um in all, the schematic's l, so neither the schematic nor the segment count had to
    change (a bent body would have read w or more longer a bend). The segments' fourteen extra
    heads add 80 ohm each in the kit's model: a scratch ngspice deck (res_typ, 27 C, 1 V across,
    not kept) read 635.8 kohm for one 430 um body and 636.9 kohm for eight segments, +0.18%.
    mid_noise on the extraction
    (`signoff sim build/scratch/hyad_mid.toml mid_noise --corner C -j 2`, with that config's
    bench only) against the schematic (`signoff sim signoff/hyad.toml mid_noise --corner C
    --schematic`), both at 7470abd:

    | corner           | vmid_v ext / sch | imid_ua       | rout_kohm     | cself_pf      | vn_max_nv     |
    |------------------|------------------|---------------|---------------|---------------|---------------|
    | tt               | 0.4476 / 0.4478  | 1.181 / 1.183 | 95.22 / 95.12 | 21.14 / 20.67 | 36.70 / 36.69 |
    | ss               | 0.4308 / 0.4310  | 0.767 / 0.768 | 115.1 / 115.1 | 20.24 / 19.77 | 37.54 / 37.53 |
    | ff               | 0.4957 / 0.4960  | 1.906 / 1.909 | 78.64 / 78.53 | 22.00 / 21.53 | 37.27 / 37.26 |
    | ss 1.08 V 70 C   | 0.4447 / 0.4449  | 0.882 / 0.883 | 126.7 / 126.6 | 20.29 / 19.82 | 44.80 / 44.79 |

    The row (55 nV/rtHz) holds at every one. Only cself moved by more than 2% (+2.2 to +2.4%):
    the extraction puts 0.467 pF of wiring between VMID and VSS (Cw3: the gate bars, the Metal2
    column and link, the Metal3 pin), which the schematic has not. It is more bypass to VSS, on
    the side that the mid-rail wants; VMID, its current, Rout and noise move by under 0.3%.
98. **hyad_pins drawn** (`layout/hyad_pins.py`): each stack (l 1 then four l 8, w 1) is one
    Activ strip of shared diffusions, drawn upright (PCells turned 90 degrees) so that the five
    pull-downs and the pull-up's sink stand in one row at one pitch, between two dummy stacks with
    every terminal on VSS, in one substrate ring; gates joined by a poly bar on each strip's left,
    contacted below its foot onto the NB track. The PMOS diode and its copy are one strip, GU |
    diode | VDD | copy | QT0, in an n-well ring on VDD. 27.0 x 40.5 um = 1096 um2. The first DRC
    found two Metal1 notches (M1.b): under the PMOS diode, where the drain's 0.16 um line met its
    Via1 pad (0.29 um) 0.16 um below the gate's pad, and at the VDD Via1 pad 0.155 um from the
    ring's inner corner. Fix: that line as wide as the pads, and the VDD column 0.3 um clear of the
    corner. `signoff run build/scratch/hyad_pins.toml --only drc,lvs` (2026-12-25, at 1aba9b4):
    DRC and LVS PASS (the dummies' ten devices dropped as shorted); both rule scripts: no marker.
99. **pins_pull on the extracted pin defaults.** `signoff sim build/scratch/hyad_pins.toml
    pins_pull --corner C --at temp=T -j 2` against `signoff sim signoff/hyad.toml pins_pull
    --corner C --at temp=T --schematic`, at 1aba9b4's layout; pull_max_na (the row: at most 20
    nA; pull_min_na at least 5.11 nA everywhere, over the 1 nA floor):

    | corner | 0 C ext / sch   | 70 C ext / sch  |
    |--------|-----------------|-----------------|
    | tt     | 5.782 / 5.784   | 6.190 / 6.193   |
    | ss     | 5.288 / 5.289   | 5.654 / 5.654   |
    | ff     | 7.000 / 7.009   | 8.145 / 8.164   |

    Every figure moved by under 0.3%. The pins rows (each pin open, codes 0 and 15; limits 2%)
    on the same extraction, `signoff sim build/scratch/hyad_pins.toml pins --corner C -j 2`,
    against `signoff sim signoff/hyad.toml pins --corner C --schematic`: pins_f0_dev_pct 0.0011 /
    0.0004 (tt), 0.0006 / 0.0006 (ss), 0.0336 / 0.0341 (ff); pins_q_dev_pct 0.0005 / 0.0005,
    0.0010 / 0.0003, 0.0261 / 0.0261. Not run on the extraction: pins at 0 and 70 C beyond the
    corners' own temperatures, and every whole-filter row.

## The conveyor drawn (Hyad architecture, 7.5)

Runs: DRC and LVS by `signoff run build/scratch/hyad_pdr.toml --only drc,lvs`, the extraction by
`signoff extract build/scratch/hyad_pdr.toml hyad_pdr` and the block's bench by `signoff sim
build/scratch/hyad_pdr.toml pdr_rin --corner C -j 2`, on a scratch copy of the core's configuration
that lists hyad_pdr alone (its layout extracted, capacitance only) and brings the other cells in as
schematics; schematic figures by `signoff sim signoff/hyad.toml pdr_rin --corner C --schematic` at
82a9a62 (cells/hyad_pdr.spice is unchanged since). "Hand" runs are ngspice on a copy of the deck
and the extracted netlist that the tt run built, one change each, 2026-12-25, not kept. Figures
are tt / ss / ff.

90. **The conveyor as drawn (layout/hyad_pdr.py at 60daa3b): 74.2 x 129.1 um = 9576 um2**, as wide
    as the MIM's bottom plate; 87 PCells, 215 fingers as extracted, 102 devices after LVS merges
    parallel fingers; DRC and LVS pass, and rules/latchup.drc and rules/widemetal.drc give no
    marker. The schematic is unchanged: a sink unit's two m = 3 halves are three fingers each
    with one midpoint, as the schematic has them, and XHC (w 8) and XPRB (w 4) are 2 um fingers;
    LVS merges both into the schematic's sizes. The twelve sink units are six pairs of facing
    rows, each unit's bottom three cells of one XSA and one XSM finger interleaved with its
    pair's (a a b b | a a over b b a a | b b), the reference paired with sink unit 5 and HP with
    sink unit 6 in the middle pairs, a dummy strip at each end, in three substrate rings (LU.b);
    the twelve source units are three rows of 4, 3 + reference and 4, with a dummy unit at each
    row's ends; XFD and XFO each have three devices in each of two rows. The MIM lies over the
    sink array; its top plate goes down through a TopMetal1 tab at its top edge onto a Metal5
    island and one Metal4 pad 0.3 to 1.0 um beyond the bottom plate's edge (the bottom plate
    covers the whole capacitor, so the top plate has no way down inside it).
91. **The first extraction read HP's gain at 200 kHz 1.2% under the schematic** (7f08ba0, the source
    units then in two rows of eight): hp_gain_200k 0.9159 / 0.9225 / 0.9014 against 0.9272 /
    0.9336 / 0.9131. A hand run with the wiring capacitances removed read 0.9309 at tt. X and GP
    were coupled by 4.83 fF of wiring: their Metal3 columns on neighbouring slots for 20 um and
    their tracks side by side above XCG and XNRC, so GP's twelve units moved with X (the mechanism
    of design notes 75). Fix: X's column over XCG, GP's beyond XNRC and XPRB, and the script
    stops if X and GP share neighbouring tracks or columns. X to GP then 2.28 fF (mostly the units'
    own drain contacts beside their gates), hp_gain_200k 0.9193 / 0.9258 / 0.9049 (same rows, not
    committed); 0.9212 / 0.9277 / 0.9068 at 60daa3b (2.73 fF), within 0.7% of the schematic.
92. **Extracted against schematic, pdr_rin at 60daa3b.** The row pdr_rin (at most 140 kohm) holds:
    112.0 / 105.1 / 120.5 kohm.

    | figure | tt sch / ext | ss sch / ext | ff sch / ext |
    |---|---|---|---|
    | pdr_v | 0.2485 / 0.2484 | 0.2966 / 0.2966 | 0.1901 / 0.1900 |
    | ipdr_ua | 0.4789 / 0.4789 | 0.4677 / 0.4678 | 0.4972 / 0.4974 |
    | rin_kohm (200 kHz) | 112.13 / 112.02 | 105.21 / 105.08 | 120.58 / 120.52 |
    | rin_lf_kohm (1 kHz) | 113.02 / 113.00 | 105.97 / 105.96 | 121.93 / 121.89 |
    | hp_gain_1k | 0.9952 / 0.9954 | 0.9956 / 0.9957 | 0.9910 / 0.9914 |
    | hp_gain_200k | 0.9272 / 0.9212 | 0.9336 / 0.9277 | 0.9131 / 0.9068 |
    | hp_comp_pct | 0.0527 / 0.0515 | 0.0372 / 0.0367 | 0.1776 / 0.1757 |
    | hp_dc_na | -0.544 / -0.489 | -0.353 / -0.332 | -1.051 / -0.892 |
    | vn_pdr_nv | 88.03 / 86.69 | 81.66 / 80.52 | 96.00 / 94.38 |

    Moves over 2%: hp_dc_na (10 / 6 / 15%, 0.02 to 0.16 nA, towards zero) and hp_comp_pct at tt
    (2.3%). Hand runs at tt: the extracted devices are simulated with the kit's pre_layout=0 (the
    model's gate overlap lov 9 nm shorter, dlq 20 to 30 nm shorter); set to 1, hp_dc_na reads
    -0.533 and hp_comp_pct 0.0535; with that, XHC and XPRB as single devices, no wiring
    capacitance and no diffusion areas, -0.545 and 0.0526, the schematic's figures. The wiring
    capacitance alone does not move them (-0.489 without it). vn_pdr_nv (1.4 to 1.7% lower)
    reads 88.17 without the wiring capacitance: PDR's 37 fF of wiring filters its noise a
    little. No figure moves towards a limit. The grounded-PDR bench on the same scratch
    configuration (pdr_gnd added as a bench, at 95a3b2d) reads 5.422 / 4.326 / 7.255 uW against
    the schematic's 5.422 / 4.326 / 7.255 uW (`signoff sim signoff/hyad.toml pdr_gnd --corner C
    --schematic`, same commit): row pdr_gnd (at most 10 uW) met on the extracted conveyor.
93. **The first GDS failed DRC on M1.d (15 markers): Metal1 under 0.09 um2 on the narrow diffusions
    that have no pin** (XFD, XFO, XCD: the PCell's 0.16 x 0.26 and 0.16 x 0.5 um contact strips on
    the stacks' inner diffusions). Fix: the script grows such a strip's Metal1 to 0.16 x 0.6 um.
94. **Area.** The source units in two rows of eight slots made the block 81.8 x 119.5 um = 9770
    um2 (79.5 um rows, wider than the MIM), with the reference half a row off the units'
    centroid; three rows of six slots (4, 3 + reference, 4) put it at the centroid in y and made
    the block 74.2 x 124.3 um = 9220 um2 (0eab71c). There the sink units were twelve rows, one
    unit each, ordered around the reference and HP (each half a row, 2.75 um, off the sink's
    centroid), not interleaved; interleaving them in pairs of facing rows (60daa3b) costs 356 um2
    (a pair's channel carries five tracks), 74.2 x 129.1 um = 9576 um2. pdr_rin at 0eab71c read
    rin_kohm and hp_gain_200k within 0.2% of 60daa3b's figures at every corner, vn_pdr_nv within
    0.5% and hp_comp_pct within 1.5%.

## The macro assembled (Hyad architecture, 7.5)

103. **The top and its first LVS: VMID shorted to VSS.** layout/hyad.py places the blocks in one
    row on a channel of Metal4 tracks and lays C1m, C2 (two units) and Cb (two units) over the
    blocks, each plate strapped on Metal5 straight down to its track. The first assembly (with
    the DACs' first, tall cut) shorted VMID to VSS and left one Cb top plate open: Cb's first unit
    over the mid-rail, narrower than the C2 unit under it, brought its bottom-plate strap down
    through C2's bottom plate (VMID), and the second Cb unit, placed over the channel, took its
    top-plate strap down through its own Metal5 plate. Fix: a capacitor whose straps pass beside
    a lower one is placed so that its right edge clears the lower one's by a strap and a space,
    and no capacitor lies over the channel's straps; `signoff run build/scratch/macro.toml --only
    drc,lvs` then passed (2026-12-25). The tracks' first pitch (0.8 um) and the 0.6 um rails 0.2
    um apart (M4.b) were reset to 0.6 um with room for the rails' wide-metal spacing.
104. **The floor plan and its area.** The DACs' first cut (40 x 170 and 40 x 234 um) would have
    made the row twice the core's height (0.098 mm2 with them); reshaped to the row's height
    (notes 100 to 102) the macro is 503.6 x 148.8 um = 0.075 mm2 (`make layout` at a3250a5),
    against the architecture's aim of 0.05 mm2. The blocks alone sum to 47 636 um2 (0.048 mm2)
    before the channel (26 tracks, 21 um) and the row's unequal heights (the mid-rail and the
    pins cell are 71 and 41 um tall in a 129 um row); the MIM (C1m, C2, Cb: 16 500 um2) lies over
    the core, the mid-rail and the pins cell and costs no area. The aim stays open (pending
    aim-area); a second row over the channel, or the mid-rail and the pins cell stacked, were
    not tried.
105. **Simulation on the whole macro: 2.6 times the devices, and operating points that stalled.**
    The flat extraction holds 985 MOS devices (every finger and dummy its own instance; 102 are
    shorted dummies) against the 378 instance lines of the schematics, 3504 equations and 4135
    wiring capacitors. The first whole signoff run of hyad.toml on it (`make datasheet` at
    a3250a5) ran 58 minutes and failed: the tune deck's every operating point took 1235
    iterations (the plain Newton run from zero never converged, then dynamic gmin stepping), 11.3
    s each, 15 to 18 minutes a corner; sel at tt passed its 30 minutes; the dac deck at ss 0 C
    found no operating point at code 13; thd and the model failed on names (below). With
    `noopiter` in [spice] options (straight to gmin stepping) the same operating point is reached
    within 1 uV in 6.4 s, and the dac deck at ss 0 C runs in 6 s with the schematic's figures
    (dac_range 5.322, dac_step 11.71%); source stepping alone (gminsteps=0) was faster on the
    tune deck (6.1 s) but hung the dac deck, and rshunt=1e12 moved the bias points by up to 2 mV
    (the DAC's and conveyor's high-impedance nodes). sel keeps its 0.5 us largest step: a trial
    with 1 us at ss was stopped unfinished after 14 minutes (the 0.5 us run had taken 18 there,
    under the same load), so it was not pursued; sel may run 60 minutes. Its real cause is in
    note 108.
106. **The thd deck's bias reading and the model's names on the extraction.** thd read the gmF
    bias as the currents of two DAC devices (@n.xdut.xdf.xtnpa...[ids]); extracted devices are
    renumbered and take no probe. It now reads it on a replica beside the filter: a second gmF
    DAC on the same code and trim pins, fed 50 nA of its own, driving copies of the core's tail
    stacks under copies of the input pairs with their gates on the filter's VMID. At tt it reads
    251.6 nA at mid code and thd_pct 2.20% (`signoff sim signoff/hyad.toml thd --corner tt` on the tree
    committed as 3eef09b, the whole macro; 2.11% with the core alone extracted, signoff run of 200af52).
    The model's decks instantiated hyad_dac with nu = 1 and 2, which an extracted cell does not
    take; they now take hyad_dac and hyad_dac2, whose X1's nets read as xds.x1_NET.
107. **The planted faults on the extraction.** With every cell drawn, a patch to a schematic no
    longer reaches the simulated netlist: in the first whole run neither replica_gate_on_drain
    nor mid_ndiode_narrow moved its row (the faulted copy re-extracted an unchanged layout, and
    resp stopped on a nodeset to a net that the mismatched extraction no longer named). Each now
    patches the schematic and the layout alike, so that LVS still matches and only the row can
    catch the slip, and the faulted copy draws its layout again (`make -s layout`): the mid-rail's
    units at w = 2 um in cells/hyad_mid.spice and in layout/hyad_mid.py's unit PCell; one device
    of the DAC's replica pair (XRPA, nu of the layout strip's 2 nu) with its gate on TP. Both
    devices on TP, as the schematic-only fault had it, could not be drawn: VMID then reaches
    nothing in the DAC and layout/hyad_dac.py stops ("port VMID has no column"). The
    replica slip with only XRPA on TP still moves HP's DC to -23.7 nA at ff (schematic trial,
    limit +-10 nA); its patched layout passes DRC and LVS (scratch copy). The new layout fault,
    mid_stub_short (the slip of note 96: the mid-rail's last unit's source stubs stop short of the
    ring), is caught by LVS (`signoff run signoff/hyad_vdta.toml --only faults` at fcbbc3a: both
    layout faults caught).
108. **The transients' voltage tolerance.** In the whole run of 3eef09b (63 minutes; every row
    met, the planted faults below aside) sel at tt alone ran 35 minutes, against 18 at ss and 14
    at ff. A 0.3 ms cut of its deck took 13 Newton iterations a time point at tt (8463 for 655
    points) against 4 at ss: the configuration's vntol of 1 nV, set for operating points that
    stopped on false solutions, holds near-zero nodes to 1 nV in every transient step. With 1 uV
    (the SPICE default) the same cut took 2 a point at tt (1220, 15 s against 51 s), and in full
    (`signoff sim` of scratch copies of the decks with `.options vntol=1e-6`, tt, on the tree
    committed as 6a1eb6b) sel read 50.25 dB in 7 minutes, and thd 2.1989% against 2.1978% with 1
    nV. sel, thd and step now set vntol to 1 uV for their transients (step's figure was not
    compared); the operating-point benches keep 1 nV.
109. **Two layouts drawn at once broke the kit's PCell library.** The faults' copies draw their
    layouts (`make -s layout`), and two drawn together failed: the kit's PCell library writes and
    removes a fixed file in the temporary folder as it loads (via_stack_code_pre.py), and the
    second loader found it gone (FileNotFoundError; mid_ndiode_narrow counted as not caught in
    the run of 3eef09b). layout/hyadlay.py now takes a lock in the temporary folder around loading
    and drawing the PCells; three copies of the mid-rail's script drawn at once then all passed.
110. **The crossings on the drawn macro** (`python3 benches/crossings/run.py --jobs 2 mid_noise
    pdr_rin resp power tune`, the ten corners of benches/crossings.toml, on a snapshot of 6a1eb6b
    with the whole macro drawn in it, 2026-12-25, 58 minutes; docs/crossings.md). Every row of
    the five benches holds at every crossing but one figure: function_tt, the transfer-function
    match that the specification judges at tt alone, reads 1.022 dB at ff with the MIM at wcs,
    1.32 V and 70 C (limit 1 dB at tt; 0.75 to 0.91 dB at the other nine). It is no row there,
    and nothing was mended for it; it is listed in pending (cross-function-tt). The mid-rail
    draws 0.88 to 1.46 uA at the hot crossings (bound 2 uA), mid_noise reads at most 44.8 nV/rtHz
    (ss_hot) and pdr_rin at most 127 kohm (ss_hot). The runner now draws the whole macro in its
    snapshot (every block, then the top), not the core alone.
111. **Figures on the whole macro against the core alone extracted.** The CI run of 833ecf2
    (`.ci/run` on a clean clone, 2026-12-25: every row on the whole macro's extraction) against
    the signoff run of 200af52 (the core extracted, the other blocks schematic, wire loads
    estimated), worst corner of each row (datasheet, section 4). Within 2%: tuning (16.12 /
    58.14 kHz against 16.21 / 58.31), q, load, noise (0.2567 against 0.2568 nA), power (5.399
    against 5.401 uW), function_tt, function, stability, the Q rows, lp_dc, pdr_gnd, mid_noise,
    pdr_rin, pins_pull and the 1.0 V stretch rows. Moved more: psr 0.105 against 0.082 nA at ss
    (+29%; limit 0.5): the flat macro couples 13.3 fF from VDD to IN and 27 fF to VMID (the
    extraction's capacitors at IN, read from the psr deck's netlist), and 13 fF carries 27 pA of
    10 mV at 32 kHz into node A, about the rise; not mended, the row holds with margin. thd 2.20
    against 2.11% (+4%): the gmF bias is now read on a replica beside the filter (note 106), 251.6
    nA at tt where the DAC's own devices read about 260, and the extraction; the amplitude is 3%
    lower, so the extraction itself adds more. startup 131.2 against 135.4 us (-3%). model 2.26
    against 2.18% at ss, with the macro's wiring now read from the extraction (76, 122 and 301 fF
    at IN, B and VMID against the 60, 60 and 40 fF estimated before). spread 0.0196 against
    0.0178 (+10%): a sigma from 30 samples carries about 13% of its own uncertainty, and each
    finger and unit of the extraction now draws its own mismatch (m copies shared one draw in the
    schematics); not analysed further. hp_dc -7.60 against -7.75 nA (2%).
112. **The dac bench loaded by its next stage** (review of this build). The bench held each tail
    copy's drain at a fixed VMID - 0.35 V and fed IREF from an ideal 50 nA, so its worst step (5.0
    to 13.6%) was mostly the bench's own bow (TN's diode voltage rises with the code while the
    drain stayed put), and the range read 5.21 to 5.65. It now loads TN and TP with copies of the
    core's tail stacks under two copies of each input pair, gates on VMID, as the core has them,
    and feeds IREF through 2 Gohm from VDD beside the 50 nA (half the fixture's IBIAS shunt). On
    the extracted DAC (`signoff sim signoff/hyad.toml dac --corner C`, tt, ss, ff at 0 and 70 C,
    the tree after ee87470): range 5.66 to 5.84, worst step 1.2 to 2.5%, monotonic, and the PMOS
    tail within 1% of the NMOS one at every point (the replica balance, S4). The rows' limits (5 to
    6.5, 25%) are unchanged. The thd deck's replica takes the same 2 Gohm, and stops with no
    figure when its bias reads under a tenth of its design value (a dead replica would set a
    near-zero input and a THD of noise). With the shunt the replica reads 253.6 nA at mid code, tt
    (251.6 before), and thd_pct 2.224% (2.199%) (`signoff sim signoff/hyad.toml thd --corner tt`,
    same tree).

## The fourth-order channel hyad4 (Hyad architecture, 7.6; review T2, T3)

113. **Stage 2's C1 and the channel's centre.** With stage 2's node A2 given 2 pF more of MIM than
    C1m (5.66 pF, so that its C1 equals stage 1's on paper) and C2 as stage 1's, the channel's
    centre (the peak of |BP/iin|) sat above stage 1's f0 (the bandpass fit of BP1) by 5.1 / 2.1 /
    3.5% at codes 0 / 8 / 15 at tt and 6.6% at code 0 at ff (`signoff sim signoff/hyad.toml
    ch_resp --corner C --schematic`, hand fits of the written data). Cause: stage 2 ran 4 to 12%
    faster than stage 1. Most of the code-0 gap is the 30 nA ambient, which stage 1's gmS carries
    and stage 2's does not: with the ambient at 0 the code-0 gap fell from 13.8 to 3.8% (stage 1's
    Q reads 0.92 at code 0 with it); the rest, 4 to 5% at every code, stayed with VMID held by 1
    uF, so it is not VMID's pull. The real responses also put the cascade's peak about 2% above
    both stages' fitted f0 when the two are equal. Fix: stage 2's capacitors 11% larger than that
    (note 114), which puts the centre within 3.3% of stage 1's f0 (0.6 to 3.3%) over codes 0,
    8, 15 at tt, ss and ff on the schematic. A first reading of stage 1's f0 from LP's -90 degree crossing
    read 1.5% under its BP's, since LP's path has more excess phase; stage 1's second gmF copy,
    which hyad sums into HP, is pinned as BP1 instead, so stage 1's f0 is fitted as hyad's is.
114. **The channel's start-up and the split of stage 2's capacitors.** With all of the 24% of
    note 113 in C1 (C1 7.0 pF, C2 11.5), stage 2's Q rose to 1.11 to 1.14 and its nodes rang
    after the supply ramp: ch_startup read 175.7 us at tt and 201.0 us at ss on hyad4's extraction
    (`signoff sim signoff/hyad.toml ch_startup --corner C` on the tree of 5eb24ec, limit 200), A2
    settling last (200.9 us at ss, B2 178.2). Schematic trials at ss of the same 24% split three
    ways: all in C1 208.1 us; both capacitors 11% larger (C1 6.27 pF, C2 12.7 pF, Q unchanged at
    about 1.0) 177.2 us, centre within 1.9% at ss; all in C2 (C1 5.66, C2 14.2, Q 0.91) 178.1
    us, 1.5%.
    Taken: both 11% larger, which costs the least noise of the two that start in time (note 115).
    On hyad4's extraction at ss it reads 170.8 us (`signoff sim signoff/hyad.toml ch_startup
    --corner ss` at d11b3f4).
115. **The channel's noise row, missed; attempts.** The row (at most 0.3 nA, 1 to 200 kHz over
    the peak gain, mid code and the code nearest 50 kHz, both temperature ends) reads 0.302 nA at
    tt 70 C and 0.314 at ss 70 C on hyad4's extraction with stage 2's capacitors as in note 113
    (`signoff sim signoff/hyad.toml ch_noise --corner C --at temp=70` at 5eb24ec), at the code
    nearest 50 kHz; mid code reads 0.25. Where it comes from (schematic, ss 70 C, code 12, the
    bench's noise_hi.dat grouped by block): stage 2's gmF 37.3% of the power, gmF's DAC 17.1%,
    stage 1's gmF 15.3%, stage 2's gmS 14.6%, stage 1's gmS 9.8%, gmS's DAC 5.8%. Stage 2's BP
    copy's own devices reach the output over the whole band, shaped by no filter, and each leg
    carries its tails' noise, which the DACs' gate lines give all tails alike. Attempts, all at
    ss 70 C on the schematic, where the row's first design reads 0.3114:
    1. stage 2's gmS at gmF's bias (nu = 1, C2 = C1: stage 2 carries no ambient, so it needs no
       room for one): 0.3141, no better; its centre also moved 5.8% under stage 1's (tt).
    2. the split of stage 2's capacitors (note 114): all in C1 0.3114, both 11% larger 0.3180,
       all in C2 0.3249 (a lower Q2 widens stage 2's noise band). Both 11% larger is taken for
       the start-up row.
    3. the four tail gate lines (TNF, TPF, TNS, TPS) held by ideal 1 nF capacitors, a bound on
       what filtering the DACs' gates gives: 0.2687. A real filter is not built: the gate lines'
       own impedance is the DAC diodes' 1/gm, 0.3 to 1.6 Mohm over the codes, so a corner of a
       few kHz needs about 50 to 200 pF a line; a series resistor of about 10 Mohm with 5 pF
       would add its own 400 nV/rtHz below the corner and slow the gates' start.
    4. stage 2's tails at half the current (each tail a stack of four 8 um units, not two) with
       both of its capacitors halved, so f0 and Q stay: 0.2595, and the centre within 3.8% of
       stage 1's at tt, ss and ff, 6.3 uW at tt. Not taken: the channel's start-up at ss
       took 238.6 us (limit 200; `signoff sim` of ch_startup on a scratch copy's schematic, with
       the largest step 0.05 us, since at 0.1 us the ramp stopped at node ibias): stage 1's
       BP current into A2 during its own start is unchanged while A2 holds half the charge and
       stage 2's legs half the current, so A2 swung to 0.64 V against 0.49 and recovered late.
    5. stage 2's gmF alone at half current (its tails four-unit stacks), C1 halved and C2 kept, so
       f0 and Q stay: 0.2786, centre within 3.1% at ss and ff, but the start-up at ss
       took 237.2 us (same scratch way, 0.05 us step): A2 again holds half the charge.
    The row stays missed with the product's figure: 0.321 nA at ss 70 C and 0.309 at tt 70 C
    on hyad4's extraction, 0.253 to 0.286 at mid code (signoff run of d11b3f4, `make datasheet`;
    pending hyad:spec:ch_noise; datasheet, section 10). The way that these runs point to is
    attempt 4 or 5 with a faster start (A2's excursion while stage 1 settles), or a quieter gate
    line in the shared DACs; neither was tried further here.
116. **The channel's outputs with no pin.** Stage 1's gmS HP copy and LPX, and stage 2's LP,
    LPX and both HP copies end on VSS inside hyad4. On VMID their signal currents would move
    the signal ground of both stages (VMID's impedance, tens of kohm at 32 kHz, against node
    A's swing of a few mV); on VSS each leg's PMOS side sources its quiescent current into VSS and
    its NMOS side, with no Vds, carries none, so the supply draws what a held leg draws (7.2186
    uW at tt on the schematic with BP1 held, the same as with it on VSS: `signoff sim
    signoff/hyad.toml ch_resp --corner tt --schematic` on the first cut, f161673's tree). The conveyor's output
    shares stage 1's HP node: its PMOS common gate stays saturated with its drain at VSS, so PDR
    is held as in hyad (lp_dc -31.8 nA on the extraction at tt, as hyad's -31.9).
117. **One fixture for both tops.** The sources of every bench (supply, bias, photodiode, code
    drive, the LP and BP holds) moved from benches/fixture.inc into benches/stimulus.inc, which
    fixture.inc (hyad) and fixture4.inc (hyad4) include; signoff inlines the nested include, and
    ngspice resolves it beside the including file (a two-file trial). The misuse fixture's test
    and the model bench, which read fixture.inc's lines, follow the include.
118. **The model's PDR followed VMID only in the circuit.** The model held PDR fixed, where the
    conveyor's VB bypass returns to VMID (note 73), so PDR follows VMID in band: on the
    schematic the filter's model read 1.5 and 1.9% low at codes 8 and 15, the channel's 3.7%.
    benches/model/pdr.sp now also measures PDR's voltage per volt at the conveyor's VMID port
    (0.85 in band at tt), and the model carries it: the filter's f0 error 0.53% and the
    channel's 0.57% at tt on the extraction (`signoff sim signoff/hyad.toml model --corner tt`
    at d11b3f4). The model bench's schematic runs had also stopped on a start-point node of the
    gmS DAC named as the extraction names it (`v(xds.x1_pl)`); it is now named for either.
119. **hyad4 drawn.** layout/hyad4.py gives hyad.py's build() its own tables: the second core
    XV2 right of XV (the gate tracks and A2 short), XC1S over XV2, the two C2 units stacked over
    the gmS DAC's left 85 um, which carries no MIM or Metal4/5 of its own; the upper unit stands
    4.9 um above the row. 580.5 x 154.3 um (0.0896 mm2; hyad 0.0749). hyad.gds was compared
    before and after build() took its tables: a KLayout XOR of the flat top on all 30 layers was
    empty and every cell's polygons, references and labels equal (one-off scripts, not kept).
    DRC, LVS (685 devices, 14 ports), extraction and the LEF check pass (`signoff run
    signoff/hyad_vdta.toml --only drc,lvs,pex,lef` at d11b3f4). On the extraction at tt the
    channel's centre read 1.5 to 2% under the schematic's and its peak gain about 4% higher
    (A2 and B2 about 115 fF of wiring each; `signoff sim signoff/hyad.toml ch_resp --corner tt`
    with and without --schematic on the first drawing, b850926, stage 2's C1 7.0 pF).
120. **Two channel decks that did not run as written** (while they were written; fixed before any
    figure was taken from them). ch_resp named its files `ch_c0$c.dat` in a loop: ngspice read
    `$c.dat` as a variable `c.dat` ("no such variable"); each code's run is now written out
    with its own file name. ch_noise's first search for the code nearest 50 kHz kept its state in vectors
    of the AC plot, which `setplot noise1` and `destroy` then hid ("RHS invalid"), and wrote
    `fcv >= 50e3`, which the control language reads as output redirection: the loop never ended
    and was killed. The search now keeps its state in `set` variables and compares with lt, gt,
    ge and eq, as tried first on a two-element deck (codes stepped up, down and off either end).
121. **CI time: a tune deck without reset** (an attempt at the architecture's 30 minutes, pending
    ci-30min). Deck runs of `signoff run signoff/hyad.toml` at d11b3f4 add up to 14,600 s, 40%
    of it tune's 12 runs of 64 operating points, each solved from scratch by gmin stepping
    (noopiter, note 103) after `alterparam` and `reset`. A scratch deck drove the code and trim
    pins by `alter` of their sources, with no reset: ngspice still stepped gmin at all 64
    points (an `option noopiter=0` in the deck did not change it), and the run took 339 s at tt,
    27 C, on the schematic, against 373 to 436 s for the product's deck at tt, 0 and 70 C,
    with a CI run loading the machine: no clear gain, not taken. Fewer points (codes 0 and 15
    alone at each trim) would rest the locked tuning rows on the DAC's monotony instead of
    simulating every code, so it was not tried.

122. **Figures that a dead channel or filter could pass** (review of this build). ch_resp printed
    stage 2's BP DC from the deck's operating point, and a stage 2 with no tail current reads 0
    nA, inside the ch_bp_dc band; chan.py now prints it as ch_bp_dc_na, which the row reads, only
    when the channel's peak gain is at least 0.5 at every code run, as it does the power. The
    start-up decks (startup.sp, ch_startup.sp) judged settling and the final state against the
    operating point, which a filter that does not work at all also passes (it settles at once,
    into the state its operating point holds); each now takes BP's peak gain at the operating
    point (code 0) first and runs no ramp, so writes no data and fails, under 0.5. At tt on the
    extraction the figures are unchanged: settle_us 111.3 and 150.8 us, peak gains 1.03 and 1.07,
    ch_bp_dc_na -0.0686 nA (`signoff sim signoff/hyad.toml startup|ch_startup|ch_resp --corner
    tt` on the tree of this mend). The channel's centre was also measured twice, by chan.py's own
    parabola and by the model's (model.hyad.peak, which the model bench uses on both sides);
    chan.py now calls the model's, and reads the same figures on that run's data.

## The datasheet's conditions

123. **Statements that claimed more than their runs** (the datasheet and README before fd405d9,
    and, in part, fd405d9 itself). The datasheet gave thd, function_tt, load and psr with no code
    or source condition, and the DC outputs with no word on mismatch. fd405d9 named the conditions,
    but for code 0's THD, the VSS-returned bias source and the DC under mismatch it wrote claims
    that no run of the project had made. Its code-0 sentence ("close to the 3% limit") rested on
    the model, and the transistors read higher. Cause: writing from the model and from reading,
    not from a run. Fix: the runs below, on scratch copies of the tree of fd405d9 with the CI
    clone's build (whole macro extracted), one change each, `signoff sim signoff/hyad.toml BENCH
    --out ...`, 2026-12-26, not kept. The datasheet now quotes these figures.
    - **Code 0's THD** (thd.sp with the low case's search threshold at 0 Hz, so the low case
      is code 0; 20% of IB,F, 68 to 80 nA of IB,F at code 0):

      | supply | tt 27 C | ss 0 C | ff 70 C | over 0 and 70 C at each corner |
      |---|---|---|---|---|
      | corner's own (1.2 / 1.08 / 1.32 V) | 3.11% | 3.11% | 3.03% | 2.95 (tt 70 C) to 3.23% (ff 0 C) |
      | 1.0 V | 3.13% | 3.12% | 3.05% | 2.97 (tt 70 C) to 3.26% (ff 0 C) |

      At tt and ff, 0 C, the same figures came from 40 settling periods in place of 10 (3.154 and
      3.233%) and from half the time step (3.154 and 3.234%). So the record is settled and
      resolved. The model reads 2.96 / 3.02 / 2.77% at tt / ss / ff (`make model-thd` at ae6d13c),
      0.09 to 0.26 points under the transistors. The mid-code case in the same runs reads 1.59 to
      1.78%. No row judges code 0, which lies below the tuning band: review R2 sets the linearity
      row at mid code and at the lowest code whose f0 is at least 20 kHz. The case is listed in
      pending as thd-code0, and no mend was tried.
    - **The bias source's capacitance to VSS** (stimulus.inc's cbias from IBIAS to VSS, in
      place of VDD; psr bench): 0.115 / 0.143 / 0.103 nA at tt / ss / ff. Over both temperature
      ends it reads 0.086 to 0.170 nA, 0.170 at ss 70 C. With the fixture's return to VDD the CI
      run of fd405d9 reads 0.073 / 0.105 / 0.053 nA. The row's 0.5 nA holds either way. The
      pin's own ripple partly cancels VMID's path (note 57), and a source on VSS removes it.
    - **The DC outputs under mismatch** (spread.sp with an operating point before its AC run,
      printing LP's, HP's and BP's DC; 30 fixed seeds at tt, mid code): LP -49.2 to -11.6 nA
      (sigma 9.0), HP -34.5 to +23.9 nA (sigma 13.0), BP -6.8 to +6.2 nA (sigma 3.7), for 30 nA
      of ambient. f0's sigma/mean reads 0.01962 as in CI, so the draw is the same. Without
      mismatch (resp.sp printing BP's DC beside LP's and HP's), BP's DC is -0.074 / -0.084 /
      -0.098 nA at tt / ss / ff, and LP's and HP's equal the CI run's.
