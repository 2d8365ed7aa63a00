* a stack of two 8 um units and a 10 um device: inside the range
.subckt okcell VDD VSS A B
XA  A  B  n1   VSS  sg13_lv_nmos  w=1u   l=8u
XB  n1 B  VSS  VSS  sg13_lv_nmos  w=1u   l=8u  m=2
XC  A  B  VDD  VDD  sg13_lv_pmos  w=2u
+ l=10u
.ends okcell
