* model mid: hyad_mid alone, Norton admittance and noise at VMID (no bypass; the model adds Cb)
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
x1 vdd 0 vmid hyad_mid
* 0 A test current into VMID: AC injection for the impedance, the input of .noise
iin 0 vmid dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vm = v(vmid)
echo "vmid_v = $&vm"
ac dec 10 100 2meg
let z = v(vmid)
wrdata mid_ac.dat z
noise v(vmid) iin dec 10 100 2meg
setplot noise1
wrdata mid_noise.dat onoise_spectrum
.endc
.end
