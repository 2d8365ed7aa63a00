# sizing: gm/ID tables and first-cut sizes

`gmid.py` sizes the Hyad devices from gm/ID tables of the kit's own models.

Run it from the repository root:

    python3 sizing/gmid.py              # sweep, size, check: about 17 s on one core
    python3 sizing/gmid.py --no-sweep   # size again from the tables already built; no ngspice

It needs numpy, ngspice on PATH and `$PDK_ROOT`. ngspice runs in batch mode, one process at a time, on one
thread, in `build/sizing/run/`. The script copies the kit's `.spiceinit` there and sets `PDK=ihp-sg13g2` for
the child.

## What it does

1. **Tables.** It sweeps `sg13_lv_nmos` and `sg13_lv_pmos` over Vgs = -0.3 to 1.2 V in 2.5 mV steps:
   - corners tt 27 C, ss 0 C and ff 70 C, from the `mos_tt`, `mos_ss` and `mos_ff` sections of
     `cornerMOSlv.lib`;
   - L = 0.5, 1, 2, 4, 8, 16 and 20 um;
   - finger widths W = 0.15 (the kit's minimum), 0.3, 0.5, 1, 2, 4 and 10 um.

   It writes `build/sizing/gmid_<nmos|pmos>_<tt|ss|ff>.csv` with these columns:
   - `l_um, vgs, id_a, id_per_w, gm_s, gm_id, gds_s, gm_gds`, all at |Vds| = 0.3 V;
   - `id_vds015_a`, the current at |Vds| = 0.15 V;
   - `id_diode_a`, the current with the drain tied to the gate;
   - `w_um`.

   Everything is a magnitude: for the PMOS, vgs is Vsg. The body is tied to the source. gm and gds are
   the PSP operating-point outputs. The run stops if they differ from finite differences of ID by more
   than 1 % (gm) or 3 % (gds). In practice they agree to 0.24 % and 1.3 %.

   The LV NMOS's current density changes with W by up to 2.6 times between 1 and 10 um in weak
   inversion, so one width is not enough. Each device is read at its own finger width, interpolated
   in log W between the two nearest tables. Devices wider than 10 um are split into fingers (ng).
2. **Sizes.** It sizes each role of Hyad architecture, section 3, at mid code (F = 8, QT = 01, tt,
   1.2 V), with gmS at twice gmF's bias and C2 doubled:
   - the input pairs;
   - the diode loads and leg mirrors, the leg cascodes and the tails;
   - the DAC unit and the master bias diode;
   - the mid-rail stack and the conveyor's common gate;
   - the cascode gate voltage and its bias diode.

   For each device it gives the target gm/ID, W (on a 0.1 um grid, at least 0.5 um), and gm/ID and
   Vgs at tt, ss and ff. It also gives the following:
   - n and UT at each corner;
   - the stage gm and f0 at codes 0, 8 and 15 against the budget gm = IB/(4 n UT);
   - the mid-rail VMID and current at each corner, the conveyor's Rin, and headroom and saturation
     notes.
3. **Direct check.** It simulates every sized device alone, at its W, L and ng, and compares Vgs and
   gm/ID at its current with the table's figures. Rows that differ by more than 10 mV or 5 % are marked
   CHECK.

4. **Sizes as drawn.** It reads every device of `cells/hyad_vdta.spice` (hyad_ag at nu = 1) and
   `cells/hyad_dac.spice` (nu = 1) listed in `NETLIST`, at its own finger width and L, at its
   mid-code current per copy (tt). For each it gives gm/ID and Vgs at tt, ss and ff at that current,
   and the current density and gm at tt. Mirror devices are read at |Vds| = 0.15 V. Diodes use the
   diode sweep. Everything else is read at 0.3 V. Two currents are computed, not given: XBCN1 (on TP's
   diode) and XBCP1 (on TN's diode). Each is the output device's current at the diode's Vgs. It also
   estimates the Vds that the CN, CP and TNG stacks give the devices they bias. These are the figures
   quoted in the netlists' comments.

The sizing report is printed and also written to `build/sizing/sizes.md`. The drawn-size table is
printed after it and written to `build/sizing/netlist_sizes.md`. Everything under `build/` is a build
product.

If any step fails, the script exits non-zero with a `gmid: error:` message. That covers a missing
or garbled table, an unreachable target, an ngspice error and an unparsed output line.

## Limits

- The kit states L ≤ 10 um for its models. The 16 and 20 um rows go beyond that.
- The sizer's widths below 0.5 um, quoted where a target needs one, are estimated on the 0.5 um
  table. The drawn-size table reads 0.15 to 0.5 um devices on the 0.15 and 0.3 um tables.
- Every sweep has Vsb = 0. The cascodes' body effect is an estimate, (n - 1) Vsb. In the drawn-size
  table, the Vgs of a row marked `Vsb > 0` is the Vsb = 0 figure.

## Test

    python3 -m pytest -q tests/test_gmid.py

The test covers the pure functions on synthetic EKV tables with known answers, plus missing and garbled
tables. It does not run ngspice.
