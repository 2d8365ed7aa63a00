* dac.sp  hyad_dac alone: the tail current over the 16 codes
*-------------------------------------------------------------------------------
* Hyad_dac alone at nu = 1 (gmF's DAC: QDIR on VSS), QT = 01, fed 50 nA at IREF as in the filter
* (Hyad architecture, section 2), through 2 Gohm from VDD beside it (half the fixture's 1 Gohm
* IBIAS shunt, which the two masters share). It is loaded with its next stage as the core has it:
* TN drives a copy of the core's NMOS tail stack under two copies of the NMOS input pair, TP a copy
* of the PMOS tail stack under two copies of the PMOS pair (cells/hyad_vdta.spice XMNTA/B, XMN1/2,
* XMPTA/B, XMP1/2 at nu = 1), all pair gates on VMID, so that each tail's drain sits where the
* core's does with both inputs at VMID and moves with the tail's own current. VMID comes from
* hyad_mid, as in the filter.
* Prints, in nA: itail0_na, itail15_na (the NMOS tail copy at codes 0 and 15), itp0_na, itp15_na
* (the PMOS tail copy); dac_range (I15/I0, planned 18/3 = 6, the count of units), dac_step_err_pct
* (the worst of the 15 steps against their mean step, in %: each step is one unit's current, so a
* dead or swapped unit shows; not printed when code 15 gives no more than code 0), dac_monotonic
* (1 when every step rises).
* A dead DAC must not pass: with the code-0 tail under a tenth of its design value (3 units of
* 12.5 nA x 10/11, 34 nA), none of the seven figures is printed and the rows fail.
.include ../cells/hyad_dac.spice
.include ../cells/hyad_mid.spice

vdd vdd 0 {vdd}
xmid vdd 0 vmid hyad_mid
* 50 nA into the master, from the supply
iref vdd iref dc 50n
rref vdd iref 2g
* code pins from vcode (the code, 0 to 15): each bit 0 or VDD; QT1 = 0, QT0 = VDD (QT = 01)
vcode code 0 dc 0
bf3 f3 0 v = v(vdd)*floor((v(code)+0.5)/8)
bf2 f2 0 v = v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bf1 f1 0 v = v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bf0 f0 0 v = v(vdd)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
vqt1 qt1 0 dc 0
vqt0 qt0 0 dc {vdd}
* nu = 1 by the cell's default (an extracted hyad_dac takes no parameter)
x1 vdd 0 iref f3 f2 f1 f0 qt1 qt0 0 vmid tn tp cn cp nb hyad_dac

*---- the core's tails under its input pairs, copied (cells/hyad_vdta.spice at nu = 1) ---
xlna  sn   tn   lnm  0    sg13_lv_nmos  w=1.2u  l=8u
xlnb  lnm  tn   0    0    sg13_lv_nmos  w=1.2u  l=8u
xln1  dn   vmid sn   0    sg13_lv_nmos  w=8u    l=2u
xln2  dn   vmid sn   0    sg13_lv_nmos  w=8u    l=2u
vsn   vdd  dn   0                                       ; senses the NMOS tail current
xlpa  lpa  tp   vdd  vdd  sg13_lv_pmos  w=1.2u  l=8u
xlpb  sp   tp   lpa  vdd  sg13_lv_pmos  w=1.2u  l=8u
xlp1  dp   vmid sp   sp   sg13_lv_pmos  w=8u    l=2u
xlp2  dp   vmid sp   sp   sg13_lv_pmos  w=8u    l=2u
vsp   dp   0    0                                       ; senses the PMOS tail current

.control
set num_threads=1
* each code from its own operating point: a DC sweep of vcode, continued from code to code, stopped
* at tt 70 C on a false point at code 11 (132.1 nA, one unit short; 142.1 nA from its own point)
setplot const
let it = vector(16)
let ip = vector(16)
let k = 0
while k < 16
  alter vcode dc = $&k
  op
  let it[k] = abs(i(vsn))*1e9
  let ip[k] = abs(i(vsp))*1e9
  let a3 = v(f3)
  let a2 = v(f2)
  let a1 = v(f1)
  let a0 = v(f0)
  let an = it[k]
  let ap = ip[k]
  echo "code $&k: f3..f0 $&a3 $&a2 $&a1 $&a0 V, itail $&an nA, itp $&ap nA"
  destroy
  setplot const
  let k = k + 1
end
let i0 = it[0]
let i15 = it[15]
let mean = (i15 - i0)/15
let worst = 0
let mono = 1
let k = 0
while k < 15
  let st = it[k+1] - it[k]
  if st <= 0
    let mono = 0
  end
  let dev = abs(st - mean)/abs(mean)*100
  if dev > worst
    let worst = dev
  end
  let k = k + 1
end
let rng = i15/i0
let ip0 = ip[0]
let ip15 = ip[15]
if i0 < 3.4
  echo "dac: the code-0 tail is $&i0 nA, under a tenth of its design 34 nA: a dead DAC, no figures"
else
  echo "itail0_na = $&i0"
  echo "itail15_na = $&i15"
  echo "itp0_na = $&ip0"
  echo "itp15_na = $&ip15"
  echo "dac_range = $&rng"
  if mean > 0
    echo "dac_step_err_pct = $&worst"
  else
    echo "dac: code 15 gives no more than code 0: no mean step, no dac_step_err_pct"
  end
  echo "dac_monotonic = $&mono"
end
.endc
.end
