*-------------------------------------------------------------------------------
* hyad_dac2.spice  the DAC at nu = 2, as one cell for the layout
*-------------------------------------------------------------------------------
* Hyad architecture, sections 2 and 7.5. A layout cell has no parameter, so the gmS DAC (nu = 2)
* is drawn as a cell of its own (layout/hyad_dac.py) and matched against this one: hyad_dac with
* nu = 2, the same ports. QDIR stays a port (VDD in the top cell).
.subckt hyad_dac2 VDD VSS IREF F3 F2 F1 F0 QT1 QT0 QDIR VMID TN TP CN CP NB
X1     VDD VSS IREF F3 F2 F1 F0 QT1 QT0 QDIR VMID TN TP CN CP NB  hyad_dac nu=2
.ends hyad_dac2
