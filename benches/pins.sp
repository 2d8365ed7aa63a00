* pins.sp  each code and trim pin left open in turn, codes 0 and 15
*-------------------------------------------------------------------------------
* Pin defaults (Hyad architecture, section 7.3; review T4). At base codes 0 and 15 (QT = 01), each
* of F3..F0, QT1 and QT0 is opened in turn: its 10 kohm drive becomes 1 Pohm (1 fA per volt, far
* below the pulls' nA), with the driver behind it at the level opposite the pin's default, so that
* only the pull can give the default: an F pin's driver high (code 8, 4, 2, 1 at base 0), QT1's
* high (QT = 11 driven), QT0's low (QT = 00 driven). Reference: the base code with the pin driven to
* its default level (F pins and QT1 low, QT0 high): code 0, or 15 with that bit cleared, at QT = 01.
* Writes pins_ref_c{NN}.dat and pins_{pin}_c{base}_open.dat (iin, bp) for benches/post/pins.py,
* which fits f0 and Q of each and prints the deviations; the open pin's DC level is printed here
* as vopen_{pin}_c{base}_v.
.include fixture.inc
.include ../cells/hyad.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
*---- references ----------------------------------------------------------------
foreach ref 00 07 11 13 14 15
  alterparam qt=1
  alterparam code=$ref
  reset
  ac dec 20 2k 500k
  let iin = -i(vpd)
  let bp = i(vbp)
  set fn = "pins_ref_c{$ref}.dat"
  wrdata $fn iin bp
  destroy all
end
*---- each pin open: pin, its drive resistor, base code, driven code and QT ------
set pins = ( f3  f2  f1  f0  qt1 qt0 f3  f2  f1  f0  qt1 qt0 )
set rdrv = ( rf3 rf2 rf1 rf0 rq1 rq0 rf3 rf2 rf1 rf0 rq1 rq0 )
set base = ( c00 c00 c00 c00 c00 c00 c15 c15 c15 c15 c15 c15 )
set code = ( 8   4   2   1   0   0   15  15  15  15  15  15  )
set qts  = ( 1   1   1   1   3   0   1   1   1   1   3   0   )
setplot const
let k = 1
while k <= 12
  set p = $pins[$&k]
  set r = $rdrv[$&k]
  set b = $base[$&k]
  alterparam code=$code[$&k]
  alterparam qt=$qts[$&k]
  reset
  alter $r = 1e15
  op
  let vp = v($p)
  echo "vopen_{$p}_{$b}_v = $&vp"
  ac dec 20 2k 500k
  let iin = -i(vpd)
  let bp = i(vbp)
  set fn = "pins_{$p}_{$b}_open.dat"
  wrdata $fn iin bp
  destroy all
  alter $r = 10k
  setplot const
  let k = k + 1
end
.endc
.end
