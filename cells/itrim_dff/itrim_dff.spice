* itrim_dff master-slave retiming DFF, LVS reference
.subckt itrim_latch_m D DN CK CKN Q QN VBIAS VCC VEE
* master latch without followers, whose outputs drive only the slave's data pair
XRL1 VCC Q VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
XRL2 VCC QN VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
* data pair, D DN and Q QN at L1 (architecture, section 3.3)
XQ1 QN D nd VEE npn13G2 Nx=1
XQ2 Q DN nd VEE npn13G2 Nx=1
* hold pair at Nx = 2, out of high injection, so that the kit's area mismatch cannot upset a
* held value (doc/design_review.rst, S10)
XQ3 QN Q nh VEE npn13G2 Nx=2
XQ4 Q QN nh VEE npn13G2 Nx=2
* clock pair, CK CKN at L2
XQ5 nd CK nt VEE npn13G2 Nx=1
* XQ6 at Nx = 2 holds the master until the flip-flop's CK is VT ln 2 (18 mV at 25 C) below
* its CKN. At the falling clock edge the slave then holds before the master opens
* (doc/design_review.rst, S2).
XQ6 nh CKN nt VEE npn13G2 Nx=2
XQ7 nt VBIAS ne VEE npn13G2 Nx=1
XRE ne VEE VEE rppd w=2.8e-6 l=1.77e-6 m=1 b=0
.ends itrim_latch_m
.subckt itrim_latch_s D DN CK CKN Q QN QE QEN VBIAS VCC VEE
* slave latch, hold pair at Nx = 2 as the master's
* RL has the latch's resistance on a larger body (doc/template.md, section 3, item 7)
XRL1 VCC Q VEE rppd w=5.4e-6 l=1.805e-6 m=1 b=0
XRL2 VCC QN VEE rppd w=5.4e-6 l=1.805e-6 m=1 b=0
XQ1 QN D nd VEE npn13G2 Nx=1
XQ2 Q DN nd VEE npn13G2 Nx=1
XQ3 QN Q nh VEE npn13G2 Nx=2
XQ4 Q QN nh VEE npn13G2 Nx=2
XQ5 nd CK nt VEE npn13G2 Nx=1
XQ6 nh CKN nt VEE npn13G2 Nx=1
XQ7 nt VBIAS ne VEE npn13G2 Nx=1
XRE ne VEE VEE rppd w=2.8e-6 l=1.77e-6 m=1 b=0
* emitter followers, about 2.0 mA each at tt. Nx = 2 and 1.5 times the latch's current win
* back the clock-to-Q of the larger hold pair and keep QE at the latch's level.
XQ8 VCC Q QE VEE npn13G2 Nx=2
XQ9 VCC QN QEN VEE npn13G2 Nx=2
XRF1 QE VEE VEE rppd w=2.2e-6 l=9.5e-6 m=1 b=0
XRF2 QEN VEE VEE rppd w=2.2e-6 l=9.5e-6 m=1 b=0
.ends itrim_latch_s
.subckt itrim_dff D DN CK CKN Q QN QE QEN VBIAS VCC VEE
* Q takes D on the rising edge of CK. The master is clocked twisted, so it is transparent
* while CK is low.
Xmaster D DN CKN CK mq mqn VBIAS VCC VEE itrim_latch_m
Xslave mq mqn CK CKN Q QN QE QEN VBIAS VCC VEE itrim_latch_s
.ends itrim_dff
