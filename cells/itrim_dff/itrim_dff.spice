* itrim_dff master-slave retiming DFF, LVS reference
* Q takes D on the rising edge of CK. Master Q QN drive slave D DN, and the slave is an
* itrim_latch clocked straight.
* master latch, the latch core without followers (its outputs drive only the slave's data
* pair), clocked twisted in itrim_dff so that it is transparent while CK is low
.subckt itrim_latch_m D DN CK CKN Q QN VBIAS VCC VEE
XRL1 VCC Q VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
XRL2 VCC QN VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
* data pair, D DN and Q QN at L1 (architecture, section 3.3)
XQ1 QN D nd VEE npn13G2 Nx=1
XQ2 Q DN nd VEE npn13G2 Nx=1
XQ3 QN Q nh VEE npn13G2 Nx=1
XQ4 Q QN nh VEE npn13G2 Nx=1
* clock pair, CK CKN at L2
XQ5 nd CK nt VEE npn13G2 Nx=1
* XQ6 at Nx = 2 holds the master until the flip-flop's CK is VT ln 2 (18 mV at 25 C) below
* its CKN. At the falling clock edge the slave then holds before the master opens
* (doc/design_review.rst, S2).
XQ6 nh CKN nt VEE npn13G2 Nx=2
XQ7 nt VBIAS ne VEE npn13G2 Nx=1
XRE ne VEE VEE rppd w=2.8e-6 l=1.77e-6 m=1 b=0
.ends itrim_latch_m
.subckt itrim_dff D DN CK CKN Q QN QE QEN VBIAS VCC VEE
Xmaster D DN CKN CK mq mqn VBIAS VCC VEE itrim_latch_m
Xslave mq mqn CK CKN Q QN QE QEN VBIAS VCC VEE itrim_latch
.ends itrim_dff
