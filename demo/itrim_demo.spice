* itrim_demo first slice, LVS reference
* Written from the cell list, never from the layout. Cells from cells/itrim_latch/itrim_latch.spice
* and cells/itrim_dff/itrim_dff.spice, port order D DN CK CKN Q QN QE QEN VBIAS VCC VEE, and
* cells/itrim_bias/itrim_bias.spice, port order VBIAS VCC VEE, and cells/itrim_term/itrim_term.spice,
* port order P N VBIAS VCC VEE.
.subckt itrim_demo CK CKN D0 DN0 D1 DN1 D2 DN2 D3 DN3 QE0 QEN0 QE1 QEN1 QE2 QEN2 QE3 QEN3
+ TQE TQEN VCC VEE
* BIAS
* Each row has its own VBIAS net and bias cell.
Xu_bias0 vbias0 VCC VEE itrim_bias
Xu_bias1 vbias1 VCC VEE itrim_bias
* TERMINATIONS
* On L1 data pairs only, never on the L2 clock.
Xu_term0 D0 DN0 vbias0 VCC VEE itrim_term
Xu_term1 D2 DN2 vbias1 VCC VEE itrim_term
* TRIGGER DIVIDER
* u_trig_m has its clock pins twisted, so it is transparent while CK is low.
Xu_trig_m tsn ts CKN CK tm tmn u_trig_m_qe u_trig_m_qen vbias0 VCC VEE itrim_latch
Xu_trig_s tm tmn CK CKN ts tsn TQE TQEN vbias1 VCC VEE itrim_latch
* RETIMING DFFS
Xu_rt0 D0 DN0 CK CKN u_rt0_q u_rt0_qn QE0 QEN0 vbias0 VCC VEE itrim_dff
Xu_rt1 D1 DN1 CK CKN u_rt1_q u_rt1_qn QE1 QEN1 vbias0 VCC VEE itrim_dff
Xu_rt2 D2 DN2 CK CKN u_rt2_q u_rt2_qn QE2 QEN2 vbias1 VCC VEE itrim_dff
Xu_rt3 D3 DN3 CK CKN u_rt3_q u_rt3_qn QE3 QEN3 vbias1 VCC VEE itrim_dff
.ends itrim_demo
