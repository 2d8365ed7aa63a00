# Hyad design notes: the blocks inside the kit's L range (S5), the conveyor on the master

Entries 30 on, in the form of `docs/design-notes.md` (to be merged into it): each failure met while
the DAC, the mid-rail and the conveyor were restacked inside the kit models' stated L range
(review of the first build, S5), with its cause and fix. Figures name their run: "trial" is
`signoff sim signoff/hyad.toml BENCH --corner C` (or `signoff sim benches/crossings.toml ...
--corner X --at temp=T --at vdd=V` at a crossing) on the worktree, 2026-12-25; "hand sweep" a
plain ngspice deck of hyad_mid alone on the kit's corner sections (the mid_noise bench's circuit
and measures), not kept.

## Restacking: failures, causes and fixes

30. **hyad_mid cannot buy its ss, 1.08 V, 70 C noise with current** (pending
    crossings-mid-noise; design notes 29). The noise is the white floor sqrt(4kT x 1.1 / gsum),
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
    - Fix (to be made in the bench): xdm as two w 1 l 8 um m = 4 instances in series on nb, as
      XMREFA and XMREFB. Figures for the conveyor below are from a scratch copy of the worktree
      with that change; the whole-filter benches use the real DAC and are not affected.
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

## Crossings of the two blocks (review R10)

`signoff sim benches/crossings.toml mid_noise --corner X --at temp=T --at vdd=V -j 1` at the ten
crossings of benches/crossings.toml, 2026-12-25 (pdr_rin on the scratch copy of entry 31):

| block | figure | worst | where | range over the ten |
|---|---|---|---|---|
| hyad_mid | vn_max (limit 55 nV/rtHz) | 53.2 | ss 1.08 V 70 C (both MIM corners) | 32.4 to 53.2 |
| hyad_mid | imid (bound 0.15 to 2 uA) | 1.94 | ff 1.32 V 0 C | 0.53 to 1.94 |
| hyad_pdr | rin at 200 kHz (limit 140 kohm) | 121 | ss 1.08 V 70 C | 99 to 121 |
| hyad_pdr | supply | 0.42 uA | ff 1.32 V 70 C | 0.39 to 0.42 |

The whole-filter benches (resp, power, tune) were not run at the crossings in this work.

## Every bench after the restacking

`signoff sim signoff/hyad.toml resp tune load thd noise power sel step startup psr mid_noise
pdr_rin --corner C -j 1` at tt, ss and ff, and `signoff sim signoff/hyad.toml spread --corner tt
-j 1` (30 fixed seeds), 2026-12-25, on the worktree: the core extracted (build/gds from `make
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
| pdr_rin, bench with the restacked master (entry 31) | 108 | 101 | 116 |

spread (<= 8%): 1.92% at tt (1.94% at 1.0 V). thd_1pct (1%, stretch) is missed at 2.1%, as
before. The pdr_rin misses are the bench's stale copy of the master (entry 31), not the
conveyor; they hold until the bench's xdm is restacked.
