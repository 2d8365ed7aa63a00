* normal.sp  the misuse fixture with no misuse: the normal figures
*-------------------------------------------------------------------------------
* Mid code, QT = 01, 30 nA ambient, a 2 nA tone at ftone. Writes normal_ac.dat (iin, bp) and
* normal.dat (the record) for benches/misuse/post.py: f0 and Q fitted from BP, LP and BP gains at
* ftone, HP's and LP's DC, supply current and power.
.include fixture.inc
.include ../../cells/hyad.spice

*---- the three parts as benches/fixture.inc writes them ------------------------
vpd in pdk 0
ipd pdk pdr dc {iamb} ac {ipdac}
cpd in pdr 2p
ibias vdd ibias 100n
rbias vdd ibias 1g
cbias vdd ibias 1p
rf3 f3d f3 10k

*---- stimulus ------------------------------------------------------------------
itone pdk pdr dc 0 sin(0 {atone} {ftone})

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 40 5k 500k
let iin = -i(vpd)
let bp = i(vbp)
wrdata normal_ac.dat iin bp
let sp = @itone[sin]
let dt = 1/(64*sp[2])
tran $&dt 500u 0 $&dt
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
wrdata normal.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
.endc
.end
