# Hyad design notes: misuse runs

Entries for docs/design-notes.md, numbered from 50. Figures are from `make misuse` at commit
d03ef59 (2026-12-25, tt, ss and ff; the VDTA core extracted, the other blocks schematic;
docs/misuse.md), unless a hand run is named. Hand runs are the misuse decks as signoff built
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
