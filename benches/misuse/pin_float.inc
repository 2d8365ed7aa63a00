*-------------------------------------------------------------------------------
* pin_float.inc  misuse: one code or trim pin left open at mid code (common part)
*-------------------------------------------------------------------------------
* Included last by each *_float.sp deck, which writes F3's drive (the misuse fixture leaves it to
* the decks) and sets two control variables first: pin (the node) and rdrv (its 10 kohm drive).
* The drive is opened to 1 Pohm (1 fA per volt) before any analysis, so the pin's pull in hyad_pins
* and the gates' leakage alone set its level, from the operating point on. Prints pin_level_v (the
* open pin at the operating point); writes pin_float_ac.dat (iin, bp) and pin_float.dat (the
* record, with the pin's voltage as vpin) for benches/misuse/post.py. The run is mid code (F3 high,
* the rest low; QT = 01), so an open F3 is the one that should read differently from its drive.
* abstol 1e-15: an open pin's currents are nA to pA (a pin with no pull drifted at the default
* 1 pA tolerance, design notes 53).
.options abstol=1e-15

*---- as benches/fixture.inc ----------------------------------------------------
vpd in pdk 0
ipd pdk pdr dc {iamb} ac {ipdac}
cpd in pdr 2p
ibias vdd ibias 100n
rbias vdd ibias 1g
cbias vdd ibias 1p

*---- stimulus ------------------------------------------------------------------
itone pdk pdr dc 0 sin(0 {atone} {ftone})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
alter $rdrv = 1e15
op
let vp = v($pin)
echo "pin_level_v = $&vp"
ac dec 40 5k 500k
let iin = -i(vpd)
let bp = i(vbp)
wrdata pin_float_ac.dat iin bp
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
let vpin = v($pin)
let vibias = v(ibias)
linearize iin ilp ibp ihp idd pvdd ppin vin vpdr vpin vibias
wrdata pin_float.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vpin vibias
.endc
