* itrim_demo: the demonstrator of the Itrim library (architecture, section 4), first slice.
* LVS reference written from the cell list, never from the layout; it states the
* same connections as demo/itrim_demo.v, with VCC and VEE, which every cell takes from its
* rails. Subcircuits: cells/itrim_latch/itrim_latch.spice, cells/itrim_dff/itrim_dff.spice.
* Port order of both cells: D DN CK CKN Q QN QE QEN VBIAS VCC VEE.
.subckt itrim_demo CK CKN D0 DN0 D1 DN1 D2 DN2 D3 DN3 QE0 QEN0 QE1 QEN1 QE2 QEN2 QE3 QEN3
+ TQE TQEN VBIAS VCC VEE
* Trigger: divide-by-two of two latches; the master is transparent while CK is low.
Xu_trig_m tsn ts CKN CK tm tmn u_trig_m_qe u_trig_m_qen VBIAS VCC VEE itrim_latch
Xu_trig_s tm tmn CK CKN ts tsn TQE TQEN VBIAS VCC VEE itrim_latch
* Retiming DFFs: data from block pins, clock from the block's clock pins.
Xu_rt0 D0 DN0 CK CKN u_rt0_q u_rt0_qn QE0 QEN0 VBIAS VCC VEE itrim_dff
Xu_rt1 D1 DN1 CK CKN u_rt1_q u_rt1_qn QE1 QEN1 VBIAS VCC VEE itrim_dff
Xu_rt2 D2 DN2 CK CKN u_rt2_q u_rt2_qn QE2 QEN2 VBIAS VCC VEE itrim_dff
Xu_rt3 D3 DN3 CK CKN u_rt3_q u_rt3_qn QE3 QEN3 VBIAS VCC VEE itrim_dff
.ends itrim_demo
