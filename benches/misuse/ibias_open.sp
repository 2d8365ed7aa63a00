* ibias_open.sp  misuse: IBIAS open, then reconnected
*-------------------------------------------------------------------------------
* Normal to 300 us; from 300 to 900 us the bias source is gone: its current falls to 0 (1 us edge)
* and a bench switch lifts its 1 Gohm, so the pin keeps its 1 pF and a 1 Tohm leak (to the
* source's side, near VDD: about 1 pA into the master). Reconnected at 900 us, recorded to 2.4 ms.
* Windows (post): normal 200-300 us, misuse 700-900 us, after 2200-2400 us; recovery from 900 us.
.include fixture.inc
.include ../../cells/hyad.spice

*---- as benches/fixture.inc ----------------------------------------------------
vpd in pdk 0
ipd pdk pdr dc {iamb} ac {ipdac}
cpd in pdr 2p
rf3 f3d f3 10k
*---- misuse: the bias source removed and restored ------------------------------
ibias vdd ibias pwl(0 100n 300u 100n 301u 0 900u 0 901u 100n)
vctl ctl 0 pwl(0 1.2 300u 1.2 301u 0 900u 0 901u 1.2)
rbias vdd rbx 1g
sbias rbx ibias ctl 0 swm
cbias vdd ibias 1p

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
wrdata ibias_open.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
.endc
.end
