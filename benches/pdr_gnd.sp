* pdr_gnd.sp  power with PDR tied to VSS, mid code
*-------------------------------------------------------------------------------
* A grounded photodiode anode (Hyad architecture, section 7.2): PDR tied to VSS by a 0 V source,
* the photodiode (30 nA ambient, 2 pF) then between IN and VSS, code 8. Prints pdr_gnd_uw, the power
* that the IP takes from the supply and through the HP pin together, and its parts:
*   pdr_gnd_vdd_uw   supply power, IBIAS included (the fixture draws it from the same supply);
*   pdr_gnd_hp_uw    power into the HP pin from its load (the 0.55 V hold): -v(hp) i(vhp), positive
*                    while HP sinks; signed, so a sourcing HP counts as power delivered;
*   pdr_gnd_ihp_ua   HP's current, positive sourced; pdr_v the level at PDR (0 by the tie).
* Means over 200 to 300 us of a transient (an operating point that fails falls back to a transient
* and can leave nodes unsettled). A dead filter draws little, so BP's signal gain at 32 kHz is taken
* first, with PDR tied: under 0.3, no pdr_gnd_uw is printed and the row fails.
.include fixture.inc
.include ../cells/hyad.spice
vpgnd pdr vss 0
.control
set num_threads=1
ac lin 1 32k 32k
let gsig = mag(i(vbp)/(-i(vpd)))
set gsig32v = $&gsig
echo "bp_gain_32k = $gsig32v"
tran 0.5u 300u
let pdd = -i(vdd)*v(vdd)
let php = -v(hp)*i(vhp)
let ihp = i(vhp)
meas tran pddavg avg pdd from=200u to=300u
meas tran phpavg avg php from=200u to=300u
meas tran ihpavg avg ihp from=200u to=300u
meas tran vpavg avg v(pdr) from=200u to=300u
let pvuw = pddavg*1e6
let phuw = phpavg*1e6
let ptuw = (pddavg + phpavg)*1e6
let ihua = ihpavg*1e6
echo "pdr_gnd_vdd_uw = $&pvuw"
echo "pdr_gnd_hp_uw = $&phuw"
echo "pdr_gnd_ihp_ua = $&ihua"
echo "pdr_v = $&vpavg"
if $gsig32v < 0.3
  echo "pdr_gnd: BP gain at 32 kHz is $gsig32v, not a working bandpass: no pdr_gnd_uw"
else
  echo "pdr_gnd_uw = $&ptuw"
end
.endc
.end
