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
* A filter that does not work at all settles at once, into the state that its own operating
* point also holds: the start-up figure alone would pass. BP's peak gain over the input at the
* operating point (code 0) is taken first; under 0.5 no ramp is run and no ch_startup.dat is written,
* so the post script fails and the row is unmet.
ac dec 20 5k 200k
let g = mag(i(vbp)/(-i(vpd)))
meas ac gpk max g
set gpkv = $&gpk
echo "bp_peak_gain_c00 = $gpkv"
if $gpkv lt 0.5
  echo "ch_startup: BP's peak gain at the operating point is $gpkv, under 0.5: not a working filter, no ramp"
else
  alterparam vdd0=0
  reset
  tran 0.1u 600u 0 0.1u
  let vmid = v(xdut.vmid)
  let va = v(in)
  let vb = v(xdut.b)
  let va2 = v(xdut.a2)
  let vb2 = v(xdut.b2)
  wrdata ch_startup.dat vmid va vb va2 vb2
end
.endc
.end
