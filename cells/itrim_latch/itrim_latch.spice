* itrim_latch ECL D-latch, LVS reference
.subckt itrim_latch D DN CK CKN Q QN QE QEN VBIAS VCC VEE
* Level rule: an HBT's collector sits on one level and its emitter on the next one down
* (N0 = VCC, N1 = VCC - VBE, N2 = VCC - 2 VBE). Bulk terminals (bn) go to VEE, and the
* netlist holds no ptap1 or ntap1.
* RL, RE and RF were sized in ngspice on the kit models for itrim_dff's clock-to-Q at ss
* (doc/design_review.rst, S1).
* collector loads, about 100 ohm typ., Q and QN at L1 (high VCC, low VCC - S)
XRL1 VCC Q VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
XRL2 VCC QN VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
* data pair, D and DN at L1
XQ1 QN D nd VEE npn13G2 Nx=1
XQ2 Q DN nd VEE npn13G2 Nx=1
* hold pair, cross-coupled
XQ3 QN Q nh VEE npn13G2 Nx=1
XQ4 Q QN nh VEE npn13G2 Nx=1
* clock pair, CK and CKN at L2, transparent while CK is high
XQ5 nd CK nt VEE npn13G2 Nx=1
XQ6 nh CKN nt VEE npn13G2 Nx=1
* tail source, about 2.9 mA at tt
* VBIAS is 1.50 V, the fixture in signoff/itrim.toml until itrim_bias exists.
XQ7 nt VBIAS ne VEE npn13G2 Nx=1
* emitter degeneration, about 189 ohm typ.
XRE ne VEE VEE rppd w=2.8e-6 l=1.77e-6 m=1 b=0
* emitter followers, about 1.3 mA each, QE and QEN at L2
XQ8 VCC Q QE VEE npn13G2 Nx=1
XQ9 VCC QN QEN VEE npn13G2 Nx=1
* follower pull-downs, about 1.71 kohm typ.
XRF1 QE VEE VEE rppd w=1.5e-6 l=9.66e-6 m=1 b=0
XRF2 QEN VEE VEE rppd w=1.5e-6 l=9.66e-6 m=1 b=0
.ends itrim_latch
