* step.sp  LP step response and its overshoot
*-------------------------------------------------------------------------------
* LP's response to a 10 nA input step (1 us edge) at mid code, ratio pin nominal (Hyad
* architecture, section 4). Writes step.dat (ilp) for benches/post/step.py, which prints
* overshoot_pct (ideal Q = 1: 16%).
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
