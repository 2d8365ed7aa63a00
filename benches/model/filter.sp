* model filter: the whole filter (hyad through the benches' fixture) at each code: DC point, BP/iin,
* and the BP noise (BP sensed by vbp, a noiseless CCVS of 1e9 V/A; .noise estimate)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/cells/hyad.spice
hsen nsen 0 vbp 1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@RUNS@
.endc
.end
