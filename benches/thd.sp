* thd.sp  BP distortion at f0
*-------------------------------------------------------------------------------
* BP distortion at f0 for a peak input of 20% of the gmF bias (both tails, as measured), with
* the 30 nA ambient, at mid code and at the lowest code whose f0 is at least 20 kHz (Hyad
* architecture, section 4; review R2). Each case: an AC run finds f0 (BP phase zero), the tails are
* read at the operating point, then a transient of 10 settling periods and 4 recorded periods is
* resampled uniformly (256 points a period) into thd_mid.dat / thd_low.dat (ibp) for
* benches/post/thd.py, which prints thd_pct (the worse) and each case's figure.
* The gmF bias is read in its DAC, which stays schematic: XTNPA is the NMOS tail's copy at the tail's
* own Vds (held by the pair replica) and XTPA the PMOS tail's reference, so their sum is both tails'
* current. The core's own devices are renamed once it is extracted.
.include fixture.inc
.include ../cells/hyad.spice
ithd pdk pdr dc 0 sin(0 1n 40k)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* -- mid code --
op
let ibf = @n.xdut.xdf.xtnpa.nsg13_lv_nmos[ids] + @n.xdut.xdf.xtpa.nsg13_lv_pmos[ids]
let ibfn = ibf*1e9
echo "ibf_mid_na = $&ibfn"
set ibfv = $&ibf
ac dec 100 5k 200k
let p = ph(i(vbp)/(-i(vpd)))
meas ac f0 when p=0
set f0v = $&f0
let amp = 0.2*$ibfv
let per = 1/$f0v
let tstop = 14*per
let tstart = 10*per
let tstep = per/256
alter @ithd[sin] = [ 0 $&amp $f0v ]
tran $&tstep $&tstop $&tstart $&tstep
linearize vbp#branch
let ibp = vbp#branch
wrdata thd_mid.dat ibp
let f0k = $f0v/1000
echo "f0_mid_khz = $&f0k"
* -- lowest code with f0 >= 20 kHz --
set found = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $found = 0
    alterparam code=$c
    reset
    ac dec 100 5k 200k
    let p = ph(i(vbp)/(-i(vpd)))
    meas ac f0 when p=0
    if f0 >= 20e3
      set found = 1
      set clow = $c
      set f0v = $&f0
    end
    destroy all
  end
end
if $found = 0
  echo "Error: no code reaches 20 kHz"
  quit 1
end
alterparam code=$clow
reset
op
let ibf = @n.xdut.xdf.xtnpa.nsg13_lv_nmos[ids] + @n.xdut.xdf.xtpa.nsg13_lv_pmos[ids]
let ibfn = ibf*1e9
echo "ibf_low_na = $&ibfn"
echo "thd_low_code = $clow"
let amp = 0.2*ibf
let per = 1/$f0v
let tstop = 14*per
let tstart = 10*per
let tstep = per/256
alter @ithd[sin] = [ 0 $&amp $f0v ]
tran $&tstep $&tstop $&tstart $&tstep
linearize vbp#branch
let ibp = vbp#branch
wrdata thd_low.dat ibp
let f0k = $f0v/1000
echo "f0_low_khz = $&f0k"
.endc
.end
