* pdr_gnd.sp  misuse: PDR tied to VSS, then released
*-------------------------------------------------------------------------------
* Normal to 300 us; a bench switch ties PDR to VSS from 300 to 900 us (the photodiode still between
* IN and PDR); then open again (1 Tohm, 0.2 pA at PDR's level) to 2.4 ms. Windows (post): normal
* 200-300 us, misuse 700-900 us, after 2200-2400 us; recovery judged from 900 us.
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
*---- misuse: the bench's switch from PDR to VSS --------------------------------
vctl ctl 0 pwl(0 0 300u 0 301u 1.2 900u 1.2 901u 0)
spdr pdr vss ctl 0 swm

*---- stimulus ------------------------------------------------------------------
itone pdk pdr dc 0 sin(0 {atone} {ftone})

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
wrdata pdr_gnd.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
.endc
.end
