* an NMOS with no channel length, and one with a length that is not a number
.subckt badcell VDD VSS A B
XA  A  B  VSS  VSS  sg13_lv_nmos  w=1u
XB  A  B  VSS  VSS  sg13_lv_nmos  w=1u  l=long
.ends badcell
