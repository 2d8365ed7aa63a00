* tune.sp  f0 and Q at every code and ratio setting
*-------------------------------------------------------------------------------
* BP at all 16 codes and all 4 settings of the ratio pin (Hyad architecture, section 4;
* review R5, R9). Writes tune_q{K}_c{NN}.dat (iin, bp) for benches/post/tune.py, which fits f0 and
* Q of each and prints f0_min_khz, f0_max_khz, f0_cNN_khz, q_cNN, q_qtK and qr_qtK.
.include fixture.inc
.include ../cells/hyad.spice
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3
  foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    alterparam qt=$k
    alterparam code=$c
    reset
    ac dec 20 2k 500k
    let iin = -i(vpd)
    let bp = i(vbp)
    set fn = "tune_q{$k}_c{$c}.dat"
    wrdata $fn iin bp
    destroy all
  end
end
.endc
.end
