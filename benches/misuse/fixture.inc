*-------------------------------------------------------------------------------
* fixture.inc  the misuse benches' fixture: benches/fixture.inc less three parts
*-------------------------------------------------------------------------------
* Every line below is a line of benches/fixture.inc (tests/test_misuse.py holds them equal). Three
* parts are left to each deck, since a misuse rewires them and an included line cannot be undone:
*   the photodiode (vpd, ipd, cpd), the IBIAS source (ibias, rbias, cbias), F3's drive (rf3).
* normal.sp writes them exactly as benches/fixture.inc does.
* Added here: the tone (atone peak at ftone, the nominal f0 of mid code at tt, QT = 01), a
* bench switch model, and the record that every deck writes.
.param code=8 qt=1 iamb=30n vhold=0.55 vdd0={vdd} tramp=10u rbp=1 vbph={vhold} vddac=0 ipdac=1
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param q1={floor(qt/2)} q0={qt-2*floor(qt/2)}
vdd vdd 0 dc {vdd} ac {vddac} pwl(0 {vdd0} {tramp} {vdd})
vss vss 0 0
ef3 f3d 0 vdd 0 {b3}
ef2 f2d 0 vdd 0 {b2}
ef1 f1d 0 vdd 0 {b1}
ef0 f0d 0 vdd 0 {b0}
eq1 q1d 0 vdd 0 {q1}
eq0 q0d 0 vdd 0 {q0}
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
vhp hp hold 0
vlpx lpx hold 0
xdut vdd vss ibias in pdr lp bp hp lpx f3 f2 f1 f0 qt1 qt0 hyad
.nodeset v(in)={0.45*vdd} v(xdut.b)={0.45*vdd} v(xdut.vmid)={0.45*vdd}

*---- added for the misuse runs ------------------------------------------------
* ftone: the nominal f0 at mid code, QT = 01, tt (misuse_normal's AC fit); 64 samples a period.
.param ftone=48k atone=2n tstep={1/(64*ftone)}
* bench switch (a misuse made in the bench, never in the IP): 1 ohm closed, 1 Tohm open
.model swm sw vt=0.6 vh=0.1 ron=1 roff=1e12
