*-------------------------------------------------------------------------------
* fixture4.inc  the fixture of the channel's benches (hyad4)
*-------------------------------------------------------------------------------
* Hyad architecture, sections 4 and 7.6. The same sources, photodiode, code drive and LP and BP
* holds as every filter bench (stimulus.inc); the channel hyad4 as xdut, whose BP is the channel's
* bandpass, BP1 stage 1's and LP stage 1's lowpass. BP1 is held as LP, at 0.55 V through a 0 V
* sense. The channel has no HP or LPX pin (review T2).
.include stimulus.inc
vbp1 bp1 hold 0
xdut vdd vss ibias in pdr lp bp bp1 f3 f2 f1 f0 qt1 qt0 hyad4
* Starting guesses near the mid-rail for both stages' GOhm nodes, as the filter's fixture gives
* stage 1's (fixture.inc).
.nodeset v(in)={0.45*vdd} v(xdut.b)={0.45*vdd} v(xdut.vmid)={0.45*vdd} v(xdut.a2)={0.45*vdd} v(xdut.b2)={0.45*vdd}
