* qt0_float.sp  misuse: trim pin QT0 left open at mid code
*-------------------------------------------------------------------------------
* QT0's drive is opened before any analysis; pin_float.inc holds the rest.
.include fixture.inc
.include ../../cells/hyad.spice
rf3 f3d f3 10k
.control
set pin = qt0
set rdrv = rq0
.endc
.include pin_float.inc
.end
