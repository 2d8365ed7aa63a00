* ch_startup.sp  the channel's settling after the supply ramp, code 0
*-------------------------------------------------------------------------------
* The channel hyad4 as the filter's start-up bench takes hyad (benches/startup.sp; Hyad
* architecture, sections 4 and 7.6): the supply ramps from 0 to vdd in 10 us at code 0, the least
* current. Writes ch_startup.dat (vmid, va, vb, va2, vb2: the mid-rail and both stages' filter
* nodes) for benches/post/startup.py, which prints settle_us, the time after which every node stays
* within 2 mV of its final value; ch_startup_op.dat holds the same nodes at the operating point
* at full supply, solved directly, and a final value more than 10 mV from it fails (a quick
* settling into another state).
* Convergence aids and the largest step as in startup.sp, with its reasons: abstol 1e-15 and
* rshunt 1e12 (0.5 pA at 0.5 V, below every current judged) for the nA node ibias; 0.1 us.
.options abstol=1e-15 rshunt=1e12
.include fixture4.inc
.include ../cells/hyad4.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
alterparam code=0
reset
op
let vmid = v(xdut.vmid)
let va = v(in)
let vb = v(xdut.b)
let va2 = v(xdut.a2)
let vb2 = v(xdut.b2)
wrdata ch_startup_op.dat vmid va vb va2 vb2
alterparam vdd0=0
reset
tran 0.1u 600u 0 0.1u
let vmid = v(xdut.vmid)
let va = v(in)
let vb = v(xdut.b)
let va2 = v(xdut.a2)
let vb2 = v(xdut.b2)
wrdata ch_startup.dat vmid va vb va2 vb2
.endc
.end
