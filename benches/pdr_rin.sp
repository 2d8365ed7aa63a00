* pdr_rin.sp  hyad_pdr alone: input resistance, HP gain and DC
*-------------------------------------------------------------------------------
* Hyad_pdr alone: PDR level, input resistance, HP gain and DC error, supply current
* (Hyad architecture, sections 1 and 3, conveyor row; design review R1, R6).
* Prints pdr_v, ipdr_ua, rin_kohm, rin_lf_kohm, hp_gain_1k, hp_gain_200k, hp_comp_pct, hp_dc_na,
* vn_pdr_nv. A low Rin is also what a PDR shorted to a rail reads, so rin_kohm is printed only
* while the conveyor passes the photocurrent to HP: hp_gain_1k at least 0.9 (0.993 to 0.998 at tt,
* ss, ff); else the row fails.
.include ../cells/hyad_pdr.spice

vdd vdd 0 {vdd}
* NB: 50 nA into a copy of the DAC's master stack (hyad_dac: four w=1u units of two l=8u devices
* in series on one gate, XMREFA/B, under a diode-connected replica of the ratio units' cascodes,
* w=1u l=1u m=4), so that NB is the gate voltage the conveyor sees in the top cell.
inb 0 nbtop dc 50n
xdmc nbtop nbtop nb 0 sg13_lv_nmos w=1u l=1u m=4
xdma nb nb nbm 0 sg13_lv_nmos w=1u l=8u m=4
xdmb nbm nb 0 0 sg13_lv_nmos w=1u l=8u m=4
cnb nb 0 1p
* the photodiode: cathode on node a, held at 0.55 V (VMID's level), anode on PDR; the
* photocurrent flows from a into PDR: 90 nA DC (the input trough: 30 nA ambient + 60 nA swing) and
* the 1 A AC test signal; 2 pF of photodiode capacitance from PDR to a
va a 0 0.55
ipd a pdrb dc 90n ac 1
cpd pdrb a 2p
* 0 V sense between the photodiode and the PDR pin: i(vpdr) is the current into the block
vpdr pdrb pdr 0
* HP held at 0.55 V (the next stage's input level) through a 0 V sense: i(vhp) > 0 is sourced by HP
vhold hps 0 0.55
vhp hp hps 0
* VMID's port (VB's bypass returns to it) on node a, the held 0.55 V: the block sees a quiet VMID
x1 vdd 0 pdr hp nb a hyad_pdr

.control
set num_threads=1
* --- operating point at the input trough, Ipd = 90 nA
op
let vpdr_dc = v(pdr)
let idd = abs(i(vdd))*1e6
let vhi = v(vdd) - 0.28
set vhiv = "$&vhi"
echo "pdr_v = $&vpdr_dc"
echo "ipdr_ua = $&idd"
* --- small signal at the trough: input impedance of the block (PDR pin voltage over the current
* into the pin, without the photodiode's 2 pF) and HP current over the photocurrent signal
* (with the 2 pF, which takes its share at high frequency)
ac lin 1 1k 1k
let rlf = abs(v(pdr)/i(vpdr))/1e3
let g1 = abs(i(vhp))
set g1v = $&g1
echo "rin_lf_kohm = $&rlf"
echo "hp_gain_1k = $g1v"
ac lin 1 200k 200k
let rhf = abs(v(pdr)/i(vpdr))/1e3
let g2 = abs(i(vhp))
if $g1v < 0.9
  echo "pdr_rin: HP gain at 1 kHz is $g1v, the conveyor does not convey: no rin_kohm"
else
  echo "rin_kohm = $&rhf"
end
echo "hp_gain_200k = $&g2"
* --- HP compliance: HP swept from 0.3 V to VDD - 0.28 V at the trough; the largest change of the
* HP current from its value at 0.55 V, in % of the 90 nA photocurrent
dc vhold 0.3 $vhiv 0.01
let ihp = i(vhp)
let ihp0 = ihp[25]
let dev = abs(ihp - ihp0)
let comp = vecmax(dev)/90e-9*100
let v0 = v(hp)[25]
echo "compliance reference point at $&v0 V"
echo "hp_comp_pct = $&comp"
* --- HP's DC at the 30 nA ambient point: HP current minus 30 nA, signed (a positive value means
* HP sources more than the photocurrent)
alter ipd dc = 30n
op
let err = i(vhp)*1e9 - 30
echo "hp_dc_na = $&err"
* --- PDR's noise voltage at 43.5 kHz (f0 at mid code), at the ambient point: it reaches node A
* through the photodiode's capacitance as sCpd*v (schematic .noise estimate; input: the photodiode
* source; the spectrum is the plot before the integrated one)
noise v(pdr) ipd lin 2 43.5k 44.5k
setplot previous
let vnp = onoise_spectrum[0]*1e9
echo "vn_pdr_nv = $&vnp"
.endc
.end
