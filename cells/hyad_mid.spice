*-------------------------------------------------------------------------------
* hyad_mid.spice  mid-rail generator: NMOS diode fed by a poly resistor
*-------------------------------------------------------------------------------
* Hyad architecture, sections 2, 3 and 7.1; design review R3, R10, T1.
*
* VMID = Vgs of an NMOS diode stack, fed from VDD through a high-resistance poly resistor
* (rhigh). VMID is the signal ground of both transconductors' inputs and of both filter
* capacitors. The diode's gate area is a bypass from VMID to VSS, not to VDD, so supply ripple
* reaches VMID only as the resistor's current over the diode's admittance:
* (1/R) / (gmN + 1/R + jwC), 14 to 18% at DC and 11 to 16% at 32 kHz into 10.6 pF (a diode pair
* split the ripple about in half; design notes, 65). The resistor conducts at any VMID: no start-up circuit.
*
* Sizing. The current is (VDD - VMID)/R, so it follows the resistor's corner (+-25%, TC -2300
* ppm/K) and hardly the thresholds: 0.77 uA at the cold ss corner to 1.91 uA at ff 70 C, where
* review R10 bounds it to 2 uA (the diode pair's was exponential in the thresholds, 0.54 to 1.94 uA).
* The white noise on VMID is 4kT (1/R + gamma gmN) / (gmN + 1/R)^2; at ss, 1.08 V, 70 C it
* now has 0.88 uA where the pair had 0.54. The diode's W/L sets VMID: 0.45 V at tt keeps the PMOS
* tails' headroom at the 1.0 V stretch and the NMOS tails' at the cold ss corner about where
* the pair left them (tune at ss 70 C 1.0 V and ss 0 C 1.08 V; design notes, 64). The 4000 um2
* of gate keeps 1/f under the white floor at 1 kHz and puts ~20 pF on VMID; 9000 um2 (30 units)
* rejected ripple better but left the tune deck's operating point at ss 0 C on points that are
* no solution (design notes, 65).
* Channel length (review S5): the diode is a series stack of separate l = 10 um instances on one
* gate, as one drawn device per finger row.
*
* Figures from benches/mid_noise.sp (1 pF load, no bypass; .noise estimate), at eea1324:
* signoff sim signoff/hyad.toml mid_noise --corner C, and at the two binding crossings with
* --at temp=T --at vdd=V.
*   corner            vmid_v  imid_ua  rout_kohm  C on VMID  vn_1k  vn_10k  vn_max (nV/rtHz)
*   tt                0.448   1.183    95.1       20.7 pF    36.7   34.8    36.7
*   ss                0.431   0.768    115.1      19.8 pF    37.5   36.0    37.5
*   ff                0.496   1.909    78.5       21.5 pF    37.3   34.8    37.3   (bound 2 uA)
*   ss 1.08 V 70 C    0.445   0.883    126.6      19.8 pF    44.8   42.8    44.8   (limit 55)
*   ff 1.32 V 0 C     0.458   1.699    70.6       21.6 pF    30.9   28.9    30.9
.subckt hyad_mid VDD VSS VMID

*---- feed: rhigh, 430 squares, ~636 kohm at tt (mid_noise bench: 0.752 V over 1.183 uA)
XR1   VDD   VMID  VSS   rhigh         w=1u   l=430u  ; ~636 kohm at tt: 1.18 uA from VDD - VMID ~ 0.75 V; w 1 um for 1/f and matching

*---- NMOS diode: W/L = 20/200 in 20 units, VMID = Vgs = 0.45 V at tt -----------
XN1   VMID  VMID  n1    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4  ; W/L 1/10 sets VMID at the feed's current; 4000 um2 against 1/f, ~20 pF to VSS
XN2   n1    VMID  n2    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN3   n2    VMID  n3    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN4   n3    VMID  n4    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN5   n4    VMID  n5    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN6   n5    VMID  n6    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN7   n6    VMID  n7    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN8   n7    VMID  n8    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN9   n8    VMID  n9    VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN10  n9    VMID  n10   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN11  n10   VMID  n11   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN12  n11   VMID  n12   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN13  n12   VMID  n13   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN14  n13   VMID  n14   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN15  n14   VMID  n15   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN16  n15   VMID  n16   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN17  n16   VMID  n17   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN18  n17   VMID  n18   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN19  n18   VMID  n19   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
XN20  n19   VMID  VSS   VSS   sg13_lv_nmos  w=20u  l=10u  ng=4
.ends hyad_mid
