* one 16 um NMOS and one 20000 nm PMOS: both beyond the range
.subckt longcell VDD VSS A B
XA  A  B  VSS  VSS  sg13_lv_nmos  w=1u   l=16u
XB  A  B  VDD  VDD  sg13_lv_pmos  w=1u   l=20000n
XC  A  B  VSS  VSS  sg13_lv_nmos  w=1u   l=2u
.ends longcell
