* startup.sp  settling after the supply ramp, code 0
*-------------------------------------------------------------------------------
* Supply ramp from 0 to vdd in 10 us at code 0, the least current (Hyad architecture,
* section 4; review R2). Writes startup.dat (vmid, va, vb) for benches/post/startup.py, which prints
* settle_us: the time after which the mid-rail and both filter nodes stay within 2 mV of their final
* values. A quick settling into the wrong state would pass that, so startup_op.dat holds the same
* nodes at the operating point at full supply, solved directly, and the post script fails a final
* value more than 10 mV from it.
* Convergence aids for the ramp alone: with the defaults it stopped 7 us in with 'timestep too
* small' at node ibias (a nA node fed through 1 Gohm || 1 pF). abstol 1e-15 is a tighter
* tolerance; rshunt 1e12 puts 1 Tohm from every node to ground, which loads a 0.5 V node with
* 0.5 pA, below every current this bench judges (abstol alone still stopped at some corners).
.options abstol=1e-15 rshunt=1e12
* Largest step 0.1 us: with 1 us the ramp's transient stopped at node ibias at ss or at ff,
* depending on the order of the top cell's instances alone (design notes, failure 37), and with
* 0.2 us at tt once the pins cell and the DAC's filtered gate were both in (design notes, 82).
.include fixture.inc
.include ../cells/hyad.spice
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
wrdata startup_op.dat vmid va vb
* A filter that does not work at all settles at once, into the state that its own operating
* point also holds: the start-up figure alone would pass. BP's peak gain over the input at the
* operating point (code 0) is taken first; under 0.5 no ramp is run and no startup.dat is written,
* so the post script fails and the row is unmet.
ac dec 20 5k 200k
let g = mag(i(vbp)/(-i(vpd)))
meas ac gpk max g
set gpkv = $&gpk
echo "bp_peak_gain_c00 = $gpkv"
if $gpkv lt 0.5
  echo "startup: BP's peak gain at the operating point is $gpkv, under 0.5: not a working filter, no ramp"
else
  alterparam vdd0=0
  reset
  tran 0.1u 600u 0 0.1u
  let vmid = v(xdut.vmid)
  let va = v(in)
  let vb = v(xdut.b)
  wrdata startup.dat vmid va vb
end
.endc
.end
