* ch_sel.sp  the channel's function: LED tone against lamp flicker, in a transient
*-------------------------------------------------------------------------------
* The channel hyad4 as the filter's selectivity bench takes hyad (benches/sel.sp; Hyad
* architecture, sections 4 and 7.6): the 30 nA ambient with 100% lamp flicker at 100 Hz and a
* 10 nA LED tone at 32 kHz, at code 4 (the code nearest 32 kHz at typical). 10 ms (one flicker
* period, 320 tone periods) are recorded after 2 ms and resampled at 0.5 us into ch_sel.dat
* (ibp, the channel's BP) for benches/post/sel.py, which prints sel_db = BP gain at 32 kHz over
* BP gain at 100 Hz, and fails when the gain at 32 kHz is under 0.5 (a dead channel's ratio).
* The flicker left at the channel's output is a few pA at most (the AC selectivity, ch_resp, is
* over 95 dB), under what this transient resolves; the row holds it 60 dB down.
* vntol 1 uV for the transient, as in sel.sp (its reasons there).
.options vntol=1e-6
.include fixture4.inc
.include ../cells/hyad4.spice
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
wrdata ch_sel.dat ibp
.endc
.end
