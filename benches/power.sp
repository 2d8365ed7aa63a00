* power.sp  supply power at mid code
*-------------------------------------------------------------------------------
* Supply power at mid code, from the mean supply current of a settled transient (Hyad
* architecture, section 4). Prints power_uw and idd_ua. The supply current includes IBIAS, which the
* fixture draws from the same supply.
.include fixture.inc
.include ../cells/hyad.spice
.control
tran 0.5u 300u
let pw = -i(vdd)*v(vdd)
let id = -i(vdd)
meas tran pavg avg pw from=200u to=300u
meas tran iavg avg id from=200u to=300u
let puw = pavg*1e6
let iua = iavg*1e6
echo "power_uw = $&puw"
echo "idd_ua = $&iua"
.endc
.end
