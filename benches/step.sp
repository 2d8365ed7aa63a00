* step.sp  LP step response and its overshoot
*-------------------------------------------------------------------------------
* LP's response to a 10 nA input step (1 us edge) at mid code, ratio pin nominal (Hyad
* architecture, section 4). Writes step.dat (ilp) for benches/post/step.py, which prints
* overshoot_pct (ideal Q = 1: 16%).
* vntol 1 uV for this transient (the configuration's 1 nV is for operating points that stopped on
* false solutions, design notes): on the whole macro's extraction 1 nV took 13 Newton iterations a
* time point at tt against 2 (sel: over 35 minutes against 7; thd at tt 2.1989% against 2.1978%;
* design notes 108).
.options vntol=1e-6
.include fixture.inc
.include ../cells/hyad.spice
istep pdk pdr dc 0 pwl(0 0 50u 0 51u 10n)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.2u 400u 0 0.2u
let ilp = i(vlp)
wrdata step.dat ilp
.endc
.end
