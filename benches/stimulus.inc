*-------------------------------------------------------------------------------
* stimulus.inc  the sources of every Hyad bench, shared by both fixtures
*-------------------------------------------------------------------------------
* Hyad architecture, section 4. Included by fixture.inc (the filter hyad) and fixture4.inc (the
* channel hyad4), which add the device under test and its own output holds.
* - supply from {vdd} (the startup bench ramps it from vdd0 = 0 over tramp; the psr bench gives it
*   an AC ripple of vddac);
* - AC stimulus: 1 A into node A (ipdac = 1) unless a bench sets it to 0;
* - IBIAS: 100 nA from a source shunted by 1 Gohm || 1 pF (the source's own output impedance);
* - the photodiode model between IN (cathode) and PDR (anode): 30 nA ambient and 2 pF; its branch
*   current is sensed by vpd, so the current delivered into node A is iin = -i(vpd);
*   benches add their stimuli as further sources from pdk to PDR;
* - code pins driven through 10 kohm from levels at 0 or the supply (they follow it, as a register on the
*   same supply would), set by the parameters code and qt;
* - outputs held at 0.55 V, the next stage's input level, through 0 V senses (positive = sourced);
*   BP goes through rbp (1 ohm, a plain hold, unless the load bench sets the next stage's input
*   resistance) to its own level vbph.
.param code=8 qt=1 iamb=30n vhold=0.55 vdd0={vdd} tramp=10u rbp=1 vbph={vhold} vddac=0 ipdac=1
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param q1={floor(qt/2)} q0={qt-2*floor(qt/2)}
vdd vdd 0 dc {vdd} ac {vddac} pwl(0 {vdd0} {tramp} {vdd})
vss vss 0 0
ibias vdd ibias 100n
rbias vdd ibias 1g
cbias vdd ibias 1p
vpd in pdk 0
ipd pdk pdr dc {iamb} ac {ipdac}
cpd in pdr 2p
ef3 f3d 0 vdd 0 {b3}
ef2 f2d 0 vdd 0 {b2}
ef1 f1d 0 vdd 0 {b1}
ef0 f0d 0 vdd 0 {b0}
eq1 q1d 0 vdd 0 {q1}
eq0 q0d 0 vdd 0 {q0}
rf3 f3d f3 10k
rf2 f2d f2 10k
rf1 f1d f1 10k
rf0 f0d f0 10k
rq1 q1d qt1 10k
rq0 q0d qt0 10k
vhold hold 0 {vhold}
vlp lp hold 0
vbp bp bpx 0
rbpl bpx bph {rbp}
vbph bph 0 {vbph}
