* itrim_latch: ECL D-latch of the Itrim library (IHP SG13G2), LVS reference, written apart from the layout.
* Transparent while CK is high; Q follows D. QE, QEN are emitter-follower copies of Q, QN.
* Level rule: N0 = VCC, N1 = VCC - VBE, N2 = VCC - 2 VBE. Each HBT has its collector on
* one level and its emitter on the next one down. D, DN, Q, QN are at L1 (high VCC,
* low VCC - S). CK, CKN, QE, QEN are at L2 (one follower VBE below L1).
* Devices: all npn13G2 Nx=1. Tail about 2.9 mA, each follower about 1.3 mA (tt).
* RL rppd w=4.5u l=1.46u (about 100 ohm typ.), RE rppd w=2.8u l=1.77u (about 189 ohm typ.),
* RF rppd w=1.5u l=9.66u (about 1.71 kohm typ.); values chosen in ngspice on the kit models
* for the clock-to-Q of itrim_dff at ss (doc/review.md, "Found while writing the speed
* benches").
* VBIAS = 1.50 V (the fixture in signoff/itrim.toml until itrim_bias exists).
* Measured figures are in doc/template.md and doc/review.md, with the runs that made them.
* All npn13G2 and resistor bulk terminals (bn) are on VEE. No ptap1 or ntap1 here.
.subckt itrim_latch D DN CK CKN Q QN QE QEN VBIAS VCC VEE
* collector loads
XRL1 VCC Q VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
XRL2 VCC QN VEE rppd w=4.5e-6 l=1.46e-6 m=1 b=0
* data pair
XQ1 QN D nd VEE npn13G2 Nx=1
XQ2 Q DN nd VEE npn13G2 Nx=1
* hold pair, cross-coupled
XQ3 QN Q nh VEE npn13G2 Nx=1
XQ4 Q QN nh VEE npn13G2 Nx=1
* clock pair
XQ5 nd CK nt VEE npn13G2 Nx=1
XQ6 nh CKN nt VEE npn13G2 Nx=1
* tail source with emitter degeneration
XQ7 nt VBIAS ne VEE npn13G2 Nx=1
XRE ne VEE VEE rppd w=2.8e-6 l=1.77e-6 m=1 b=0
* emitter followers with rppd pull-downs
XQ8 VCC Q QE VEE npn13G2 Nx=1
XQ9 VCC QN QEN VEE npn13G2 Nx=1
XRF1 QE VEE VEE rppd w=1.5e-6 l=9.66e-6 m=1 b=0
XRF2 QEN VEE VEE rppd w=1.5e-6 l=9.66e-6 m=1 b=0
.ends itrim_latch
