* itrim_dff clock-to-Q, fanout of four, second deck for benches/speed.tcl
* The fields in braces are filled in by Python's string.Template, so no other dollar sign
* may appear in this deck.
.include ${header}
.include ${netlist}
.option reltol=1e-5
Vcc vcc 0 3.3
Vccd vccd 0 3.3
Vee vee 0 0
Xbias vbias vcc vee itrim_bias
Vh lh vee 3.3
Vl ll vee 3.0
* Clock at L2 levels, 200 ps period, 14 ps from 20 to 80 % (23.333 ps full edge)
Vck ck vee PWL(0 ${cklo} 23.333p ${ckhi} 100p ${ckhi} 123.333p ${cklo} 200p ${cklo} r=0)
Vckn ckn vee PWL(0 ${ckhi} 23.333p ${cklo} 100p ${cklo} 123.333p ${ckhi} 200p ${ckhi} r=0)
* D at L1 levels, 400 ps period, changing in the middle of clock low
Vd d vee PWL(0 3.0 150p 3.0 173.333p 3.3 350p 3.3 373.333p 3.0 400p 3.0 r=0)
Vdn dn vee PWL(0 3.3 150p 3.3 173.333p 3.0 350p 3.0 373.333p 3.3 400p 3.3 r=0)
* itrim_dff: D DN CK CKN Q QN QE QEN VBIAS VCC VEE
Xdut d dn ck ckn q qn qe qen vbias vccd vee itrim_dff
* Q QN load, four latch data pairs clocked twisted
Xa1 q qn ckn ck a1q a1qn a1qe a1qen vbias vcc vee itrim_latch
Xa2 q qn ckn ck a2q a2qn a2qe a2qen vbias vcc vee itrim_latch
Xa3 q qn ckn ck a3q a3qn a3qe a3qen vbias vcc vee itrim_latch
Xa4 q qn ckn ck a4q a4qn a4qe a4qen vbias vcc vee itrim_latch
* QE QEN load, four latch clock pairs with D DN held
Xb1 lh ll qe qen b1q b1qn b1qe b1qen vbias vcc vee itrim_latch
Xb2 lh ll qe qen b2q b2qn b2qe b2qen vbias vcc vee itrim_latch
Xb3 lh ll qe qen b3q b3qn b3qe b3qen vbias vcc vee itrim_latch
Xb4 lh ll qe qen b4q b4qn b4qe b4qen vbias vcc vee itrim_latch
.control
set num_threads=1
tran 0.125p 2000p 0 0.5p
let ckd = v(ck) - v(ckn)
let qd = v(q) - v(qn)
let qed = v(qe) - v(qen)
* clock rises through zero at 11.667 ps + k x 200 ps
* D high at the edge at 1011.667 ps, low at 1211.667 ps
meas tran tck1 when ckd=0 rise=1 td=1000p
meas tran tq1 when qd=0 rise=1 td=1000p
meas tran tqe1 when qed=0 rise=1 td=1000p
meas tran tck2 when ckd=0 rise=1 td=1200p
meas tran tq2 when qd=0 fall=1 td=1200p
meas tran tqe2 when qed=0 fall=1 td=1200p
let q_rise_ps = (tq1 - tck1) * 1e12
let qe_rise_ps = (tqe1 - tck1) * 1e12
let q_fall_ps = (tq2 - tck2) * 1e12
let qe_fall_ps = (tqe2 - tck2) * 1e12
print q_rise_ps q_fall_ps qe_rise_ps qe_fall_ps
quit
.endc
.end
