* f3_float.sp  misuse: code pin F3 left floating at mid code
*-------------------------------------------------------------------------------
* F3 is the MSB and, at mid code (8), the only bit set: floating, it moves f0 the most of any
* code pin. Its 10 kohm drive is taken away; F3 carries only the gates of the sixteen code switches
* it drives (eight in each DAC), and their gate leakage (tens of pA) sets its level. Newton finds
* no reliable DC level for such a node, so the deck finds it first: a bench switch ties F3 to a
* swept source, and the floating level vfloat is where the pin's leakage current is zero. Prints
* f3_vfloat_v, f3_leak_hi_pa (the pin's leakage held at VDD, as a register drives it at mid code)
* and f3_leak_lo_pa (held at 0 V). Then the source is set to vfloat, AC is taken there, and the
* switch opens 1 us into the 500 us record: F3 floats from its own level.
.include fixture.inc
* abstol 1e-15: F3's currents are pA, the default 1 pA tolerance let it drift 0.2 V in 500 us from
* its own level in a trial (design notes, misuse)
.options abstol=1e-15
.include ../../cells/hyad.spice

*---- as benches/fixture.inc ----------------------------------------------------
vpd in pdk 0
ipd pdk pdr dc {iamb} ac {ipdac}
cpd in pdr 2p
ibias vdd ibias 100n
rbias vdd ibias 1g
cbias vdd ibias 1p
*---- misuse: F3 not driven -----------------------------------------------------
* rf3 left out. Bench switch: closed for the sweep and the AC (vctl's DC value), open from 1 us
* into the record (1 Tohm: 1 pA per volt, below the gates' leakage at ff; see the figures).
vf3s f3s 0 0
vctl ctl 0 dc 1.2 pwl(0 1.2 1u 1.2 2u 0)
sf3 f3 f3s ctl 0 swm

*---- stimulus ------------------------------------------------------------------
itone pdk pdr dc 0 sin(0 {atone} {ftone})

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let vd = v(vdd)
set vddv = $&vd
dc vf3s 0 $vddv 0.005
let ileak = -i(vf3s)
meas dc vfl when ileak=0
let hi = ileak[length(ileak)-1]*1e12
let lo = ileak[0]*1e12
echo "f3_vfloat_v = $&vfl"
echo "f3_leak_hi_pa = $&hi"
echo "f3_leak_lo_pa = $&lo"
alter vf3s dc = $&vfl
ac dec 40 5k 500k
let iin = -i(vpd)
let bp = i(vbp)
wrdata f3_float_ac.dat iin bp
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
wrdata f3_float.dat iin ilp ibp ihp idd pvdd ppin vin vpdr vf3 vibias
.endc
.end
