* resp.sp  LP, BP and HP against their transfer functions
*-------------------------------------------------------------------------------
* LP, BP and HP against the biquad's transfer functions, at mid code and at code 0
* (Hyad architecture, section 4; review R1 and R2). Writes resp.dat and resp_c00.dat (iin, lp, bp,
* hp as complex vectors; iin = current delivered into node A) for benches/post/resp.py, which fits
* f0 and Q from BP and prints q, f0_khz, tf_err_db, phase_err_deg (and q_c00 for code 0).
* Prints hp_dc_na: HP's DC current with the 30 nA ambient (R1: 0 by design; 60 nA with the
* conveyor's sign reversed) and lp_dc_na (LP carries the ambient: -30 nA by design).
.include fixture.inc
.include ../cells/hyad.spice
.control
set wr_singlescale
set wr_vecnames
op
let hpdc = i(vhp)*1e9
let lpdc = i(vlp)*1e9
echo "hp_dc_na = $&hpdc"
echo "lp_dc_na = $&lpdc"
ac dec 20 1k 1meg
let iin = -i(vpd)
let lp = i(vlp)
let bp = i(vbp)
let hp = i(vhp)
wrdata resp.dat iin lp bp hp
alterparam code=0
reset
ac dec 20 1k 1meg
let iin = -i(vpd)
let lp = i(vlp)
let bp = i(vbp)
let hp = i(vhp)
wrdata resp_c00.dat iin lp bp hp
.endc
.end
