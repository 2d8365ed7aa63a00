* noise.sp  input-referred BP noise, 1 to 200 kHz
*-------------------------------------------------------------------------------
* BP output noise from 1 to 200 kHz, referred to the input by the BP gain at f0, at mid code
* and at the code whose f0 is nearest 50 kHz (Hyad architecture, section 4; review R4, R7). The BP
* current is sensed by the 0 V source vbp and turned into a voltage by a noiseless CCVS (1e9 V/A).
* .noise is an estimate: ngspice has no periodic noise analysis. Writes noise_mid.dat and
* noise_hi.dat (every noise spectrum) and prints gain_mid and gain_hi (|BP/iin| at f0) for
* benches/post/noise.py, which prints in_rms_na (the worse) and the five largest contributors.
.include fixture.inc
.include ../cells/hyad.spice
hsen nsen 0 vbp 1e9
.control
set wr_singlescale
set wr_vecnames
* -- the code nearest 50 kHz --
set best = 1e9
set chi = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  ac dec 100 5k 200k
  let p = ph(i(vbp)/(-i(vpd)))
  meas ac f0 when p=0
  let err = abs(f0 - 50e3)
  if err < $best
    set best = $&err
    set chi = $c
  end
  destroy all
end
echo "noise_hi_code = $chi"
* -- mid code --
alterparam code=8
reset
ac dec 100 5k 200k
let p = ph(i(vbp)/(-i(vpd)))
let g = mag(i(vbp)/(-i(vpd)))
meas ac f0 when p=0
set f0v = $&f0
meas ac gm find g at=$f0v
echo "gain_mid = $&gm"
noise v(nsen) ipd dec 20 1k 200k 1
setplot noise1
wrdata noise_mid.dat all
destroy all
* -- code nearest 50 kHz --
alterparam code=$chi
reset
ac dec 100 5k 200k
let p = ph(i(vbp)/(-i(vpd)))
let g = mag(i(vbp)/(-i(vpd)))
meas ac f0 when p=0
set f0v = $&f0
meas ac gh find g at=$f0v
echo "gain_hi = $&gh"
noise v(nsen) ipd dec 20 1k 200k 1
setplot noise1
wrdata noise_hi.dat all
.endc
.end
