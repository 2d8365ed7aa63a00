* thd.sp  BP distortion at f0
*-------------------------------------------------------------------------------
* BP distortion at f0 for a peak input of 20% of the gmF bias (both tails, as measured), with
* the 30 nA ambient, at mid code and at the lowest code whose f0 is at least 20 kHz (Hyad
* architecture, section 4; review R2). Each case: an AC run finds f0 (BP phase zero), the tails are
* read at the operating point, then a transient of 10 settling periods and 4 recorded periods is
* resampled uniformly (256 points a period) into thd_mid.dat / thd_low.dat (ibp) for
* benches/post/thd.py, which prints thd_pct (the worse) and each case's figure.
* The gmF bias is read on a replica beside the filter, since the extracted DAC's devices take no
* probe (signoff renames them): a second gmF DAC (hyad_dac, QDIR low) on the same code and trim
* pins, fed 50 nA of its own through 2 Gohm from VDD beside it (each of the filter's two masters
* takes half of IBIAS's 100 nA and of its 1 Gohm shunt's current, benches/fixture.inc), its TN
* and TP driving copies of the core's NMOS and PMOS tail stacks, each under two copies of its input
* pair with their gates on the filter's VMID (cells/hyad_vdta.spice, XMNTA/B, XMN1/2, XMPTA/B,
* XMP1/2 at nu = 1). The tails' sources then sit where the core's do with both inputs at VMID, and
* the current the two pairs pass is both tails' current; the filter itself is not loaded. A dead
* replica would set a near-zero input and a THD of noise: with the bias under a tenth of its
* design value (260 nA at mid code, 26 nA) the run stops and the row has no figure.
* vntol 1 uV for this transient (the configuration's 1 nV is for operating points that stopped on
* false solutions, design notes): on the whole macro's extraction 1 nV took 13 Newton iterations a
* time point at tt against 2 (sel: over 35 minutes against 7; thd at tt 2.1989% against 2.1978%;
* design notes 108).
.options vntol=1e-6
.include fixture.inc
.include ../cells/hyad.spice
iref2 vdd ibr 50n
rref2 vdd ibr 2g
bvmr vmr 0 v = v(xdut.vmid)
xbf vdd vss ibr f3 f2 f1 f0 qt1 qt0 vss vmr btn btp bcn bcp bnb hyad_dac
xbna bsn  btn bsnm vss sg13_lv_nmos w=1.2u l=8u
xbnb bsnm btn vss  vss sg13_lv_nmos w=1.2u l=8u
xbn1 bdn  vmr bsn  vss sg13_lv_nmos w=8u   l=2u
xbn2 bdn  vmr bsn  vss sg13_lv_nmos w=8u   l=2u
vbn  vdd  bdn 0
xbpa bspm btp vdd  vdd sg13_lv_pmos w=1.2u l=8u
xbpb bsp  btp bspm vdd sg13_lv_pmos w=1.2u l=8u
xbp1 bdp  vmr bsp  bsp sg13_lv_pmos w=8u   l=2u
xbp2 bdp  vmr bsp  bsp sg13_lv_pmos w=8u   l=2u
vbp2 bdp  vss 0
ithd pdk pdr dc 0 sin(0 1n 40k)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* -- mid code --
op
let ibf = i(vbn) + i(vbp2)
let ibfn = ibf*1e9
echo "ibf_mid_na = $&ibfn"
if ibf < 26e-9
  echo "Error: the gmF bias reads under 26 nA on the replica: no THD from a dead bias"
  quit 1
end
set ibfv = $&ibf
ac dec 100 5k 200k
let p = ph(i(vbp)/(-i(vpd)))
meas ac f0 when p=0
set f0v = $&f0
let amp = 0.2*$ibfv
let per = 1/$f0v
let tstop = 14*per
let tstart = 10*per
let tstep = per/256
alter @ithd[sin] = [ 0 $&amp $f0v ]
tran $&tstep $&tstop $&tstart $&tstep
linearize vbp#branch
let ibp = vbp#branch
wrdata thd_mid.dat ibp
let f0k = $f0v/1000
echo "f0_mid_khz = $&f0k"
* -- lowest code with f0 >= 20 kHz --
set found = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $found = 0
    alterparam code=$c
    reset
    ac dec 100 5k 200k
    let p = ph(i(vbp)/(-i(vpd)))
    meas ac f0 when p=0
    if f0 >= 20e3
      set found = 1
      set clow = $c
      set f0v = $&f0
    end
    destroy all
  end
end
if $found = 0
  echo "Error: no code reaches 20 kHz"
  quit 1
end
alterparam code=$clow
reset
op
let ibf = i(vbn) + i(vbp2)
let ibfn = ibf*1e9
echo "ibf_low_na = $&ibfn"
if ibf < 7e-9
  echo "Error: the gmF bias reads under 7 nA on the replica (a tenth of code 0's, about 70 nA): no THD from a dead bias"
  quit 1
end
echo "thd_low_code = $clow"
let amp = 0.2*ibf
let per = 1/$f0v
let tstop = 14*per
let tstart = 10*per
let tstep = per/256
alter @ithd[sin] = [ 0 $&amp $f0v ]
tran $&tstep $&tstop $&tstart $&tstep
linearize vbp#branch
let ibp = vbp#branch
wrdata thd_low.dat ibp
let f0k = $f0v/1000
echo "f0_low_khz = $&f0k"
.endc
.end
