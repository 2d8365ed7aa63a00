* ch_resp.sp  the channel hyad4: peak gain, centre frequency, tuning, selectivity, DC, power
*-------------------------------------------------------------------------------
* Hyad architecture, section 7.6; review T2, T3 and S4 for stage 2. AC runs of the channel at
* codes 8 (mid), 0, 4 (nearest 32 kHz at typical, as the filter's selectivity bench) and 15,
* each written as ch_cNN.dat (iin, lp, bp: LP is stage 1's lowpass, BP the channel's bandpass)
* for benches/post/chan.py, which prints the channel's peak gain and centre frequency, stage 1's
* f0 from its lowpass, their match, the tuning ends and the AC selectivity at 100 Hz.
* At mid code, from the operating point with the 30 nA ambient:
*   bp_dc_na   the channel's BP DC: each stage-2 leg carries its tails' difference (S4; 0 by design)
*   lp_dc_na   stage 1's LP DC: the ambient, -30 nA by design
*   supply_uw  supply power, IBIAS included (the fixture draws it from the same supply); chan.py
*              prints it as ch_power_uw only when the channel passes (a dead channel draws little)
.include fixture4.inc
.include ../cells/hyad4.spice
.control
set wr_singlescale
set wr_vecnames
op
let bpdc = i(vbp)*1e9
let lpdc = i(vlp)*1e9
let puw = -i(vdd)*v(vdd)*1e6
echo "bp_dc_na = $&bpdc"
echo "lp_dc_na = $&lpdc"
echo "supply_uw = $&puw"
ac dec 40 50 1meg
let iin = -i(vpd)
let lp = i(vlp)
let bp = i(vbp)
let bp1 = i(vbp1)
wrdata ch_c08.dat iin lp bp bp1
alterparam code=0
reset
ac dec 40 50 1meg
let iin = -i(vpd)
let lp = i(vlp)
let bp = i(vbp)
let bp1 = i(vbp1)
wrdata ch_c00.dat iin lp bp bp1
alterparam code=4
reset
ac dec 40 50 1meg
let iin = -i(vpd)
let lp = i(vlp)
let bp = i(vbp)
let bp1 = i(vbp1)
wrdata ch_c04.dat iin lp bp bp1
alterparam code=15
reset
ac dec 40 50 1meg
let iin = -i(vpd)
let lp = i(vlp)
let bp = i(vbp)
let bp1 = i(vbp1)
wrdata ch_c15.dat iin lp bp bp1
.endc
.end
