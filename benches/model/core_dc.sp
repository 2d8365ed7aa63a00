* model core_dc: hyad_vdta on its two DACs (wired as in hyad), VMID, A, B and the outputs held;
* DC sweeps of vA - vMID (gmF) and vB - vMID (gmS) at each code
.include @HEADER@
.include @NETLIST@
.param code=8 qt=1 vm=0.55
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param q1={floor(qt/2)} q0={qt-2*floor(qt/2)}
vdd vdd 0 {vdd}
ibias vdd ibias 100n
rbias vdd ibias 1g
vf3 f3 0 {b3*vdd}
vf2 f2 0 {b2*vdd}
vf1 f1 0 {b1*vdd}
vf0 f0 0 {b0*vdd}
vq1 qt1 0 {q1*vdd}
vq0 qt0 0 {q0*vdd}
xdf vdd 0 ibias f3 f2 f1 f0 qt1 qt0 0 vmid tnf tpf cnf cpf nb hyad_dac
xds vdd 0 ibias f3 f2 f1 f0 qt1 qt0 vdd vmid tns tps cns cps nbs hyad_dac2
xv vdd 0 a b vmid bp lp lpx hpf hps tnf tpf cnf cpf tns tps cns cps hyad_vdta
vm vmid 0 {vm}
va a 0 {vm}
vb b 0 {vm}
vhold hold 0 0.55
vbp bp hold 0
vlp lp hold 0
vlpx lpx hold 0
vhpf hpf hold 0
vhps hps hold 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@SWEEPS@
.endc
.end
