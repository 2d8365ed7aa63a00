* model core_ac: the core_dc block held at zero input at each code: admittances by AC
* (A, B, VMID, BP and LP excited in turn) and the short-circuit noise of the legs and their sums
.include @HEADER@
.include @NETLIST@
.param code=8 qt=1 vm=0.55 va=0.55 vb=0.55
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
vm vmid 0 dc {vm} ac 0
va a 0 dc {va} ac 0
vb b 0 dc {vb} ac 0
vhold hold 0 0.55
vbp bp hbp 0
vhbp hbp hold dc 0 ac 0
vlp lp hlp 0
vhlp hlp hold dc 0 ac 0
vlpx lpx hold 0
vhpf hpf hold 0
vhps hps hold 0
* noiseless senses of the short-circuit noise currents, singly and summed; 1 V/A, since 1e9 V/A
* (the noise bench's) puts tens of volts on them at DC and the operating point fails to converge
hzna zna 0 va 1
hznb znb 0 vb 1
hznbp znbp 0 vbp 1
hznlp znlp 0 vlp 1
hznlpx znlpx 0 vlpx 1
hzab1 zab1 0 va 1
hzab zab zab1 vb 1
hzal1 zal1 0 va 1
hzal zal zal1 vlp 1
hzdb1 zdb1 0 vb 1
hzdb zdb zdb1 vbp -1
hzdl1 zdl1 0 vlp 1
hzdl zdl zdl1 vlpx -1
* starting guesses of the DACs' nodes (from core_dc)
@NODESET@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@RUNS@
.endc
.end
