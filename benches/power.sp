* power.sp  supply power at mid code
*-------------------------------------------------------------------------------
* Supply power at mid code, from the mean supply current of a settled transient (Hyad
* architecture, section 4). Prints power_uw and idd_ua. The supply current includes IBIAS, which the
* fixture draws from the same supply. A filter that draws little because it is dead would pass, so
* BP's signal gain at 32 kHz is taken first (0.69 to 0.78 at tt, ss, ff, psr bench): under 0.3, no
* power_uw is printed and the row fails.
.include fixture.inc
.include ../cells/hyad.spice
.control
ac lin 1 32k 32k
let gsig = mag(i(vbp)/(-i(vpd)))
set gsig32v = $&gsig
echo "bp_gain_32k = $gsig32v"
tran 0.5u 300u
let pw = -i(vdd)*v(vdd)
let id = -i(vdd)
meas tran pavg avg pw from=200u to=300u
meas tran iavg avg id from=200u to=300u
let puw = pavg*1e6
let iua = iavg*1e6
if $gsig32v < 0.3
  echo "power: BP gain at 32 kHz is $gsig32v, not a working bandpass: no power_uw"
else
  echo "power_uw = $&puw"
end
echo "idd_ua = $&iua"
.endc
.end
