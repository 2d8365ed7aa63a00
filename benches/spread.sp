* spread.sp  f0 at mid code, one mismatch sample
*-------------------------------------------------------------------------------
* F0 at mid code for one mismatch sample (signoff draws 30 fixed seeds; Hyad architecture,
* section 4). Writes spread.dat (iin, bp) for benches/post/bpfit.py, which prints f0_khz and q.
.include fixture.inc
.include ../cells/hyad.spice
.control
set wr_singlescale
set wr_vecnames
ac dec 20 2k 500k
let iin = -i(vpd)
let bp = i(vbp)
wrdata spread.dat iin bp
.endc
.end
