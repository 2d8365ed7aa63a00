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
