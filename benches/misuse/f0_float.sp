* f0_float.sp  misuse: code pin F0 left open at mid code
*-------------------------------------------------------------------------------
* F0's drive is opened before any analysis; pin_float.inc holds the rest.
.include fixture.inc
.include ../../cells/hyad.spice
rf3 f3d f3 10k
.control
set pin = f0
set rdrv = rf0
.endc
.include pin_float.inc
.end
