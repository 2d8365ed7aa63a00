* mid_noise.sp  hyad_mid alone: VMID, its current, Rout and noise
*-------------------------------------------------------------------------------
* Hyad_mid alone: VMID level, branch current, output resistance and VMID noise
* (Hyad architecture, section 3, VMID row; design review R3). No bypass capacitor: the top adds it.
* Prints vmid_v, imid_ua, rout_kohm, cself_pf, cbyp_pf, vn_1k_nv, vn_10k_nv, vn_max_nv.
* A VMID shorted to a rail is silent too, so vn_max_nv is printed only with VMID between 0.3 and
* 0.8 V (0.43 to 0.49 V at tt, ss, ff) and the branch carrying at least 0.1 uA; else the row fails.
.include ../cells/hyad_mid.spice

vdd vdd 0 {vdd}
x1 vdd 0 vmid hyad_mid
* the load: the input-pair gates that VMID drives, estimated 1 pF
xcl vmid 0 cparasitic c=1p
* 0 A test current into VMID: the AC injection for the output impedance, and the input of .noise
iin 0 vmid dc 0 ac 1

.control
set num_threads=1
op
let vm = v(vmid)
let im = abs(i(vdd))*1e6
set vmv = $&vm
set imv = $&im
echo "vmid_v = $vmv"
echo "imid_ua = $imv"
* output impedance with 1 A AC injected: at 100 Hz, |v| is the output resistance; at 1 kHz the
* admittance's imaginary part gives the capacitance already on VMID (the 1 pF load and the
* diodes' own gate capacitance)
* (10 points a decade from 100 Hz: 1 kHz is index 10)
ac dec 10 100 1k
let zout = v(vmid)
let rout = abs(zout[0])
let yk = 1/zout[10]
let ceff = imag(yk)/(2*pi*real(frequency[10]))
let rk = rout/1e3
let cself = ceff*1e12
* the bypass that puts the VMID corner at f0/4, f0 = 14.5 kHz (code 0, tt), beside what is there
let cbyp = (1/(2*pi*rout*14.5e3/4) - ceff)*1e12
echo "rout_kohm = $&rk"
echo "cself_pf = $&cself"
echo "cbyp_pf = $&cbyp"
* noise density of v(vmid), 1 kHz to 200 kHz; 20 points a decade from 1 kHz puts 10 kHz at index 20
noise v(vmid) iin dec 20 1k 200k
setplot previous
let vn1 = onoise_spectrum[0]*1e9
let vn10 = onoise_spectrum[20]*1e9
let vnmax = vecmax(onoise_spectrum)*1e9
let f1 = frequency[0]
let f10 = frequency[20]
echo "noise points at $&f1 Hz and $&f10 Hz"
echo "vn_1k_nv = $&vn1"
echo "vn_10k_nv = $&vn10"
if $vmv < 0.3 or $vmv > 0.8 or $imv < 0.1
  echo "mid_noise: VMID $vmv V with $imv uA is not a working mid-rail: no vn_max_nv"
else
  echo "vn_max_nv = $&vnmax"
end
.endc
.end
