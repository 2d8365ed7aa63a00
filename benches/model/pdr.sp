* model pdr: hyad_pdr alone at the 30 nA ambient, Norton admittance and noise at PDR, and PDR's
* following of VMID
* (HP held at 0.55 V; NB from a copy of the DAC's master stack, as benches/pdr_rin.sp)
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
inb 0 nbtop dc 50n
xdmc nbtop nbtop nb 0 sg13_lv_nmos w=1u l=1u m=4
xdma nb nb nbm 0 sg13_lv_nmos w=1u l=8u m=4
xdmb nbm nb 0 0 sg13_lv_nmos w=1u l=8u m=4
cnb nb 0 1p
* the photodiode's DC: 30 nA into PDR from a node at VMID's level; the AC injection
va a 0 dc 0.55 ac 0
ipd a pdr dc 30n ac 1
vhold hps 0 0.55
vhp hp hps 0
* VMID's port (VB's bypass returns to it) on node a: VMID as AC ground
x1 vdd 0 pdr hp nb a hyad_pdr
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vp = v(pdr)
echo "pdr_v = $&vp"
* the HP current that the conveyor sources at the ambient (+30 nA by design)
let ihp = i(vhp)*1e9
echo "pdr_hp_na = $&ihp"
ac dec 10 100 2meg
let z = v(pdr)
wrdata pdr_ac.dat z
noise v(pdr) ipd dec 10 100 2meg
setplot noise1
wrdata pdr_noise.dat onoise_spectrum
* VB's bypass returns to VMID (design notes 73): PDR follows VMID in band; vPDR per volt at the
* VMID port, PDR open (its Thevenin source, as Ypdr is its admittance with VMID held)
alter ipd acmag=0
alter va acmag=1
ac dec 10 100 2meg
let t = v(pdr)
wrdata pdr_vm_ac.dat t
.endc
.end
