*-------------------------------------------------------------------------------
* fixture.inc  the shared fixture of every Hyad bench
*-------------------------------------------------------------------------------
* Hyad architecture, section 4.
* - the sources and the LP and BP holds: stimulus.inc (shared with the channel's fixture4.inc);
* - HP and LPX held as LP, at 0.55 V through 0 V senses;
* - the filter hyad as xdut.
.include stimulus.inc
vhp hp hold 0
vlpx lpx hold 0
xdut vdd vss ibias in pdr lp bp hp lpx f3 f2 f1 f0 qt1 qt0 hyad
* Starting guesses for the operating point: A and B are GOhm nodes held only by the legs' DC
* feedback, and without a guess near the mid-rail Newton fails at some codes at ss, 0 C, where
* ngspice's transient fallback stops with them still charging (design notes).
.nodeset v(in)={0.45*vdd} v(xdut.b)={0.45*vdd} v(xdut.vmid)={0.45*vdd}
