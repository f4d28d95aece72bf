* itrim_dff: master-slave retiming D flip-flop of the Itrim library (IHP SG13G2),
* LVS reference, written apart from the layout. Q takes D on the rising edge of CK.
* The slave is an itrim_latch (transparent while its CK input is high), clocked straight.
* The master is itrim_latch_m, below: the latch's core without followers (the master's
* outputs drive only the slave's data pair), with the hold-side clock device XQ6 at Nx = 2.
* It gets the clock twisted, so it is transparent while CK is low, and only once CK is
* VT ln 2 (18 mV at 25 C) below CKN: at the falling clock edge the slave holds before the
* master opens (doc/review.md, "Found while writing the speed benches"). Master Q QN drive
* slave D DN.
* Levels: D DN, Q QN at L1; CK CKN, QE QEN at L2 (architecture, section 3.3).
.subckt itrim_latch_m D DN CK CKN Q QN VBIAS VCC VEE
XRL1 VCC Q VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
XRL2 VCC QN VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
XQ1 QN D nd VEE npn13G2 Nx=1
XQ2 Q DN nd VEE npn13G2 Nx=1
XQ3 QN Q nh VEE npn13G2 Nx=1
XQ4 Q QN nh VEE npn13G2 Nx=1
XQ5 nd CK nt VEE npn13G2 Nx=1
XQ6 nh CKN nt VEE npn13G2 Nx=2
XQ7 nt VBIAS ne VEE npn13G2 Nx=1
XRE ne VEE VEE rppd w=2.8e-6 l=1.77e-6 m=1 b=0
.ends itrim_latch_m
.subckt itrim_dff D DN CK CKN Q QN QE QEN VBIAS VCC VEE
Xmaster D DN CKN CK mq mqn VBIAS VCC VEE itrim_latch_m
Xslave mq mqn CK CKN Q QN QE QEN VBIAS VCC VEE itrim_latch
.ends itrim_dff
