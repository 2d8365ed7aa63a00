* f3_float.sp  misuse: code pin F3 left open at mid code
*-------------------------------------------------------------------------------
* F3's drive is opened before any analysis; pin_float.inc holds the rest.
.include fixture.inc
.include ../../cells/hyad.spice
rf3 f3d f3 10k
.control
set pin = f3
set rdrv = rf3
.endc
.include pin_float.inc
.end
