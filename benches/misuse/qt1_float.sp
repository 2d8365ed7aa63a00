* qt1_float.sp  misuse: trim pin QT1 left open at mid code
*-------------------------------------------------------------------------------
* QT1's drive is opened before any analysis; pin_float.inc holds the rest.
.include fixture.inc
.include ../../cells/hyad.spice
rf3 f3d f3 10k
.control
set pin = qt1
set rdrv = rq1
.endc
.include pin_float.inc
.end
