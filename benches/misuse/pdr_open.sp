* pdr_open.sp  misuse: photodiode anode at VSS, PDR left open
*-------------------------------------------------------------------------------
* The photodiode (30 nA, 2 pF) between IN and VSS; the PDR pin connects to the IP alone (no leak
* is added: the conveyor's sink and common-gate device give it its DC path). The architecture
* documents this wiring (HP invalid, section 2; review R8). Static: AC and a 500 us record, as
* normal.sp.
.include fixture.inc
.include ../../cells/hyad.spice

*---- photodiode to VSS, PDR open -----------------------------------------------
vpd in pdk 0
ipd pdk vss dc {iamb} ac {ipdac}
cpd in vss 2p
*---- as benches/fixture.inc ----------------------------------------------------
ibias vdd ibias 100n
rbias vdd ibias 1g
cbias vdd ibias 1p
rf3 f3d f3 10k

*---- stimulus ------------------------------------------------------------------
itone pdk vss dc 0 sin(0 {atone} {ftone})

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 40 5k 500k
let iin = -i(vpd)
let bp = i(vbp)
wrdata pdr_open_ac.dat iin bp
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
wrdata pdr_open.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
.endc
.end
