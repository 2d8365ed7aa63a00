* psr.sp  BP current for 10 mV of supply ripple
*-------------------------------------------------------------------------------
* BP current for 10 mV of supply ripple at 32 kHz, mid code (Hyad architecture, section 4;
* review S2). The ripple rides on vdd (AC 10 mV); the code pins and IBIAS follow the supply, as a
* register and a bias generator on the same supply would; the photodiode's AC stimulus is off.
* Prints bp_psr_na (|BP| at 32 kHz, nA) and the response at 1 and 100 kHz beside it.
.include fixture.inc
.include ../cells/hyad.spice
.control
alterparam vddac=10m
alterparam ipdac=0
reset
ac lin 3 1k 100k
let ibp = mag(i(vbp))*1e9
ac lin 1 32k 32k
let ibp32 = mag(i(vbp))*1e9
echo "bp_psr_na = $&ibp32"
setplot ac1
let i1k = ibp[0]
let i100k = ibp[2]
echo "bp_psr_1k_na = $&i1k"
echo "bp_psr_100k_na = $&i100k"
.endc
.end
