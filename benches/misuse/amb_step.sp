* amb_step.sp  misuse: ambient step from 30 to 300 nA and back
*-------------------------------------------------------------------------------
* Normal to 300 us; a further 270 nA of ambient (1 us edges) from 300 to 900 us, ten times the
* specified 30 nA and beyond gmS's range at mid code; back to 30 nA at 900 us, recorded to 2.4 ms.
* Windows (post): normal 200-300 us, misuse 700-900 us, after 2200-2400 us; recovery from 900 us.
.include fixture.inc
.include ../../cells/hyad.spice

*---- as benches/fixture.inc ----------------------------------------------------
vpd in pdk 0
ipd pdk pdr dc {iamb} ac {ipdac}
cpd in pdr 2p
ibias vdd ibias 100n
rbias vdd ibias 1g
cbias vdd ibias 1p
rf3 f3d f3 10k

*---- stimulus ------------------------------------------------------------------
itone pdk pdr dc 0 sin(0 {atone} {ftone})
istep pdk pdr dc 0 pwl(0 0 300u 0 301u 270n 900u 270n 901u 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let sp = @itone[sin]
let dt = 1/(64*sp[2])
tran $&dt 2.4m 0 $&dt
let iin = -i(vpd)
let ilp = i(vlp)
let ibp = i(vbp)
let ihp = i(vhp)
let idd = -i(vdd)
let pvdd = -i(vdd)*v(vdd)
let ppin = -(v(lp)*i(vlp) + v(bp)*i(vbp) + v(hp)*i(vhp) + v(lpx)*i(vlpx))
let vin = v(in)
let vpdr = v(pdr)
let vf3 = v(f3)
let vibias = v(ibias)
linearize iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
wrdata amb_step.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
.endc
.end
