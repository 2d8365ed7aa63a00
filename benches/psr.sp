* psr.sp  BP current for 10 mV of supply ripple
*-------------------------------------------------------------------------------
* BP current for 10 mV of supply ripple at 32 kHz, mid code (Hyad architecture, section 4;
* review S2). The ripple rides on vdd (AC 10 mV); the code pins and IBIAS follow the supply, as a
* register and a bias generator on the same supply would; the photodiode's AC stimulus is off.
* Prints bp_psr_na (|BP| at 32 kHz, nA), the response at 1 and 100 kHz beside it, and VMID's
* ripple at 32 kHz in % of the supply's (vmid_ripple_pct).
* A dead filter passes no ripple either, so BP's signal gain at 32 kHz is taken first (0.72 to
* 0.80 at tt, ss, ff): under 0.3, no figure is printed and the row fails.
.include fixture.inc
.include ../cells/hyad.spice
.control
set num_threads=1
ac lin 1 32k 32k
let gsig = mag(i(vbp)/(-i(vpd)))
set gsig32v = $&gsig
echo "bp_gain_32k = $gsig32v"
alterparam vddac=10m
alterparam ipdac=0
reset
ac lin 3 1k 100k
let ibp = mag(i(vbp))*1e9
ac lin 1 32k 32k
let ibp32 = mag(i(vbp))*1e9
* VMID's share of the ripple (architecture 7.1), beside the row's figure
let vmr = mag(v(xdut.vmid))/10e-3*100
echo "vmid_ripple_pct = $&vmr"
if $gsig32v < 0.3
  echo "psr: BP gain at 32 kHz is $gsig32v, not a working bandpass: no bp_psr_na"
else
  echo "bp_psr_na = $&ibp32"
end
setplot ac2
let i1k = ibp[0]
let i100k = ibp[2]
echo "bp_psr_1k_na = $&i1k"
echo "bp_psr_100k_na = $&i100k"
.endc
.end
