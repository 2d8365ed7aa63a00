noise_mid.dat was made on this machine by noise_example.sp (beside it), run in batch with ngspice-45 on the IHP SG13G2 kit (mos_tt), the kit's .spiceinit copied beside the deck and PDK=ihp-sg13g2; it is real ngspice output, kept unedited.

It is the noise1 plot of a two-transistor sg13_lv_nmos mirror written by `wrdata noise_mid.dat all`
with `set wr_singlescale` and `set wr_vecnames`, so it shows the format that the noise post script
reads: the scale `frequency` written twice (the scale, then the vector itself, since `all` includes
it), `inoise_spectrum`, one total per device (`onoise_n.xm1.nsg13_lv_nmos`), the device's noise
sources under that name plus a suffix (the PSP model repeats `_flicker`, one copy all zero), and
`onoise_spectrum` last. The sweep `dec 10 1k 200k` ends at 199.526 kHz.

The same run's `print all` of the noise2 plot gave, over 1 kHz to 199.526 kHz:
onoise_total 1.565791e-01 V, onoise_total_n.xm1.nsg13_lv_nmos 1.163994e-01 V and
onoise_total_n.xm2.nsg13_lv_nmos 1.047292e-01 V (with the 1e9 ohm CCVS: 0.1566, 0.1164 and
0.1047 nA). tests/test_post.py holds the noise script to these figures.
