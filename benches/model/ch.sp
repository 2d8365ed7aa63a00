* model ch: the channel hyad4 through the channel's fixture at each code: BP/iin
* (BP is the channel's bandpass, stage 2's BP copy; iin the photodiode's current into node A)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture4.inc
.include @ROOT@/cells/hyad4.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@RUNS@
.endc
.end
