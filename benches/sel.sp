* sel.sp  LED tone against lamp flicker, in a transient
*-------------------------------------------------------------------------------
* The main function in a transient: the 30 nA ambient with 100% lamp flicker at 100 Hz and a
* 10 nA LED tone at 32 kHz, at the code nearest 32 kHz at typical (code 4: 34.5 and 28.3 kHz at 0
* and 70 C in the tune bench at tt), held at every corner (Hyad architecture, section 4). 10 ms
* (one flicker period, 320 tone periods) are recorded after 2 ms and resampled at 0.5 us into
* sel.dat (ibp) for benches/post/sel.py, which prints sel_db = BP gain at 32 kHz over BP gain at 100 Hz.
* vntol 1 uV for this transient (the configuration's 1 nV is for operating points that stopped on
* false solutions, design notes): on the whole macro's extraction 1 nV took 13 Newton iterations a
* time point at tt against 2 (sel: over 35 minutes against 7; thd at tt 2.1989% against 2.1978%;
* design notes 108).
.options vntol=1e-6
.include fixture.inc
.include ../cells/hyad.spice
iflk pdk pdr dc 0 sin(0 30n 100)
iled pdk pdr dc 0 sin(0 10n 32k)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
alterparam code=4
reset
tran 0.5u 12m 2m 0.5u
linearize vbp#branch
let ibp = vbp#branch
wrdata sel.dat ibp
.endc
.end
