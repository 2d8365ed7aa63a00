* f1_float.sp  misuse: code pin F1 left open at mid code
*-------------------------------------------------------------------------------
* F1's drive is opened before any analysis; pin_float.inc holds the rest.
.include fixture.inc
.include ../../cells/hyad.spice
rf3 f3d f3 10k
.control
set pin = f1
set rdrv = rf1
.endc
.include pin_float.inc
.end
