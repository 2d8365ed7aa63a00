* load.sp  BP gain at f0 against the output level
*-------------------------------------------------------------------------------
* BP gain at f0 as the BP output sweeps 0.3, 0.55 and 0.8 V (Hyad architecture, section 4).
* BP drives the next stage's input resistance at f0, 1/gmF = 570 kohm (gmF = 2 pi f0 C1 = 1.75 uS
* at mid code, tt: f0 48.3 kHz on the extracted core, C1 5.76 pF), returned to the swept level, and
* the current delivered into it is judged: a short-circuit hold would hide a leg whose output
* resistance collapsed (second review, case 2).
* Prints bp_delta_db (largest minus smallest gain, dB) and the three gains.
.include fixture.inc
.include ../cells/hyad.spice
.control
alterparam rbp=570k
alterparam vbph=0.55
reset
ac dec 50 5k 200k
let g = mag(i(vbp)/(-i(vpd)))
let p = ph(i(vbp)/(-i(vpd)))
meas ac f0 when p=0
set f0v = $&f0
meas ac g55 find g at=$f0v
set g55v = $&g55
alterparam vbph=0.3
reset
ac dec 50 5k 200k
let g = mag(i(vbp)/(-i(vpd)))
meas ac g30 find g at=$f0v
set g30v = $&g30
alterparam vbph=0.8
reset
ac dec 50 5k 200k
let g = mag(i(vbp)/(-i(vpd)))
meas ac g80 find g at=$f0v
set g80v = $&g80
let d30 = 20*log10($g30v)
let d55 = 20*log10($g55v)
let d80 = 20*log10($g80v)
let hi = d55
if d30 > hi
  let hi = d30
end
if d80 > hi
  let hi = d80
end
let lo = d55
if d30 < lo
  let lo = d30
end
if d80 < lo
  let lo = d80
end
let delta = hi - lo
* A difference of gains passes for a dead output too, so the gain itself must be a bandpass's:
* at least 0.5 at f0 (design 1.0).
if $g55v < 0.5
  echo "Error: BP gain at f0 is $g55v at 0.55 V, not a working bandpass"
end
let f0k = $f0v/1000
echo "bp_delta_db = $&delta"
echo "bp_030_db = $&d30"
echo "bp_055_db = $&d55"
echo "bp_080_db = $&d80"
echo "load_f0_khz = $&f0k"
.endc
.end
