* noise format
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
ib vdd d 100n
xm1 d d 0 0 sg13_lv_nmos w=2u l=2u
xm2 o d 0 0 sg13_lv_nmos w=2u l=2u
vs o oh 0
vh oh 0 0.6
hsense sn 0 vs 1e9
iin 0 d dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sn) iin dec 10 1k 200k 1
setplot noise1
wrdata noise_mid.dat all
setplot noise2
print all
.endc
.end
