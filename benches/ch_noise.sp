* ch_noise.sp  the channel's input-referred noise, 1 to 200 kHz
*-------------------------------------------------------------------------------
* The channel's BP output noise from 1 to 200 kHz, referred to the input by its peak gain, at mid
* code and at the code whose centre is nearest 50 kHz, as the filter's noise bench (Hyad
* architecture, sections 4 and 7.6; review T3). The BP current is sensed by the 0 V source vbp
* and turned into a voltage by a noiseless CCVS (1e9 V/A); .noise is an estimate. The centre of a
* code is where the channel's phase crosses 0 (each stage's is 0 at its f0); codes are stepped
* from mid code up (or down) to the first centre past 50 kHz, and the nearer of it and the code
* before is taken, since f0 rises with the code (the dac_step row). Writes noise_mid.dat and
* noise_hi.dat and prints gain_mid and gain_hi (the largest |BP/iin| of the sweep) for
* benches/post/noise.py, which prints in_rms_na (the worse) and the five largest contributors.
.include fixture4.inc
.include ../cells/hyad4.spice
hsen nsen 0 vbp 1e9
.control
set wr_singlescale
set wr_vecnames
* -- mid code: gain and noise --
ac dec 100 5k 200k
let p = ph(i(vbp)/(-i(vpd)))
let g = mag(i(vbp)/(-i(vpd)))
meas ac fmid when p=0
meas ac gm max g
echo "gain_mid = $&gm"
set fp = $&fmid
let u = fmid lt 50e3
set up = $&u
noise v(nsen) ipd dec 20 1k 200k 1
setplot noise1
wrdata noise_mid.dat all
destroy all
* -- the code nearest 50 kHz: step from mid code towards 50 kHz to the first centre past it --
* (the control language reads < and > as redirection: lt, gt, ge, eq)
set c = 8
set done = 0
while $done = 0
  if $up = 1
    let cn = $c + 1
  else
    let cn = $c - 1
  end
  set cprev = $c
  set c = $&cn
  if $c lt 0
    set c = 0
    set done = 1
  end
  if $c gt 15
    set c = 15
    set done = 1
  end
  if $done = 0
    alterparam code=$c
    reset
    ac dec 100 5k 200k
    let p = ph(i(vbp)/(-i(vpd)))
    meas ac fc when p=0
    let past = (fc ge 50e3) eq $up
    set pastv = $&past
    if $pastv = 1
      let back = abs(fc - 50e3) gt abs($fp - 50e3)
      set backv = $&back
      if $backv = 1
        set c = $cprev
      end
      set done = 1
    else
      set fp = $&fc
    end
    destroy all
  end
end
echo "noise_hi_code = $c"
alterparam code=$c
reset
ac dec 100 5k 200k
let g = mag(i(vbp)/(-i(vpd)))
meas ac gh max g
echo "gain_hi = $&gh"
noise v(nsen) ipd dec 20 1k 200k 1
setplot noise1
wrdata noise_hi.dat all
.endc
.end
