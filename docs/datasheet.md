# Hyad: tunable current-mode bandpass filter, 20 to 50 kHz, under 10 µW

IHP SG13G2 LV devices, 1.2 V. Datasheet of the IP block `hyad` (cells/hyad.spice).

## 1. Description

Hyad selects the LED-modulated part of a photodiode current, near 32 kHz, from ambient light and
100 Hz lamp flicker, for optical proximity sensor chips. It is one voltage differencing
transconductance amplifier (VDTA; "Single VDTA-based Current-mode Electronically-tunable
Multifunction Filter", Satansup and Tangsrirat, 2013, section 3) with two MIM capacitors returned
to an internal mid-rail. Both transconductors are Arbel-Goldminz complementary pairs in weak
inversion. Cascoded output copies of both transconductors give lowpass, bandpass and highpass as
high-impedance currents (LP, BP, HP, and a second lowpass LPX), so a following stage can take any
of them without a further active stage. A common-gate conveyor returns the photodiode's anode and
sums the input current into HP.

- f0 tuned by two 4-bit mirror DACs, about 5 to 1 at constant Q; Q trimmed by a 2-bit ratio pin.
- BP peak gain 1, LP DC gain 1 (LP carries the ambient), HP gain -(C1 - Cpd)/C1, about -0.65.
- 30 nA of ambient photocurrent carried at full Q; 5.2 µW at 1.2 V, mid code.
- No logic; every pin is a static level or an analog node.

```
          photodiode (30 nA ambient + signal, 2 pF)
  PDR o--+--|<|--+------------------------------ IN = node A ---- C1m (3.66 pF MIM) -- VMID
         |       |                                    |
   [hyad_pdr]    +-> gmF in+          gmF in- = VMID  +<-- gmF minus leg, gmS minus leg
   conveyor      |                                    |
     |           |   hyad_vdta: gmF --(B leg)--> node B ---- C2 (11.5 pF MIM) -- VMID
     |           |              gmS in+ = B, in- = VMID
     |           |   copies (+ legs): gmF -> BP, HP ; gmS -> LP, LPX, HP
     +--(-Ib)----+-------------------------------------------> HP (sum at the pin)
  IBIAS o--> hyad_dac (gmF, QT lowers)  hyad_dac x2 (gmS, QT raises): tails, cascode bias,
  F3..F0, QT1 QT0: static levels         each with a replica of the input pair on VMID
  hyad_mid: VMID (both DACs, both capacitors, both stages' in-), bypassed to VSS (9.6 pF)
```

In voltages from VMID, with Ib the current that the photodiode branch delivers into node A:

| quantity | equation |
|---|---|
| node A | s C1 vA = Ib - gmF vA - gmS vB - s Cx (vMID - vPDR) |
| node B | s C2 vB = gmF vA |
| D(s) | s^2 + (gmF/C1) s + gmF gmS / (C1 C2) |
| BP = gmF vA | (gmF/C1) s / D |
| LP = gmS vB | gmF gmS / (C1 C2) / D |
| HP | -(Ib - BP - LP), the current in C1 less Cpd |
| f0, Q | f0 = sqrt(gmF gmS / (C1 C2)) / 2 pi; Q = sqrt(gmS C1 / (gmF C2)) |

C1 = Cpd + C1m + wiring = 5.76 pF; C2 = 11.5 pF = 2 C1, since gmS runs at twice gmF's bias to
carry the ambient; Cx = Cpd + wiring is the part of C1 that does not return to VMID.

## 2. Pins

@@PINS@@

## 3. Operating conditions

Every figure of section 4 holds over these conditions, at the three corners of the sign-off (tt at
1.2 V and 27 C; ss at 1.08 V and 0 C with the passives at their worst case; ff at 1.32 V and 70 C
with the passives at their best case), the rows marked so at 0 and 70 C at each.

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD - VSS | 1.08 | 1.2 | 1.32 | V | stretch rows at 1.0 V |
| temperature | 0 | 27 | 70 | C | |
| IBIAS, into the pin | | 100 | | nA | source impedance 1 GOhm or more, 1 pF |
| photodiode capacitance Cpd | | 2 | | pF | part of C1: f0 scales with sqrt(1/C1) |
| ambient photocurrent, DC | 0 | 30 | 30 | nA | carried by gmS and LP; larger values: section 2 |
| signal photocurrent, peak at f0 | | | 20 | % of IB,F | the THD row's condition; about 52 nA at mid code, tt (IB,F 260 nA) |
| LP, BP, HP, LPX pin voltage | 0.3 | 0.55 | VDD - 0.28 | V | held by the next stage; the load row sweeps BP 0.3 to 0.8 V |
| F3..F0, QT1, QT0 | VSS | | VDD | V | static levels; the benches drive them through 10 kOhm |

## 4. Electrical characteristics

@@EC_INTRO@@

<!-- characteristics.py begin -->
<!-- characteristics.py end -->
