* f2_float.sp  misuse: code pin F2 left open at mid code
*-------------------------------------------------------------------------------
* F2's drive is opened before any analysis; pin_float.inc holds the rest.
.include fixture.inc
.include ../../cells/hyad.spice
rf3 f3d f3 10k
.control
set pin = f2
set rdrv = rf2
.endc
.include pin_float.inc
.end
