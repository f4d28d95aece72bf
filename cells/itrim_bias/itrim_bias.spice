* itrim_bias tail-current bias, LVS reference
.subckt itrim_bias VBIAS VCC VEE
* Every HBT keeps the level rule: collector on one level, emitter on the next one down.
* The cell holds the tails' emitter at a flat 0.55 V, so that tail current times rppd load
* (the cells' swing) moves little with supply, temperature and the resistor corner.
* REFERENCE PAIR
* Q1 and Q2 run at equal currents, forced by the comparator below. Their VBE difference
* (VT ln 8, about 54 mV) across R2 (XR2A, XR2B, XR2P) sets 0.32 mA each, and R1 carries both.
* R2 is mostly rsil, whose +3100 ppm/K nearly cancels VT's rise, with a short rppd that
* leaves the current slightly PTAT against the hot slow corner's higher resistors.
XQ1 c1 VBIAS x VEE npn13G2 Nx=1
XQ2 c2 VBIAS e2 VEE npn13G2 Nx=8
XR2A e2 e4 VEE rsil w=1e-6 l=10.35e-6 m=1
XR2B e4 e3 VEE rsil w=1e-6 l=10.35e-6 m=1
XR2P e3 x VEE rppd w=6e-6 l=0.5e-6 m=1 b=0
XR1 x VEE VEE rppd w=1e-6 l=3.95e-6 m=1 b=0
* cascodes, bases one VBE below VCC, keep Q1 and Q2 under the bar
XQD VCC VCC n1 VEE npn13G2 Nx=1
XRD1 n1 nd VEE rppd w=0.5e-6 l=10e-6 m=1 b=0
XRD2 nd VEE VEE rppd w=0.5e-6 l=10e-6 m=1 b=0
XQC1 a n1 c1 VEE npn13G2 Nx=1
XQC2 b n1 c2 VEE npn13G2 Nx=1
* equal loads, about 1 V drop
XRA VCC a VEE rppd w=0.5e-6 l=5.5e-6 m=1 b=0
XRB VCC b VEE rppd w=0.5e-6 l=5.5e-6 m=1 b=0
* COMPARATOR
* Q2's side at QA, so that a VBIAS above the balance pulls K down.
XQA k b s VEE npn13G2 Nx=1
* QB's collector sits on n1, so that its VCE is RA's drop, on or off.
XQB n1 a s VEE npn13G2 Nx=1
XQT s VBIAS st VEE npn13G2 Nx=1
XRT st VEE VEE rppd w=0.5e-6 l=6.5e-6 m=1 b=0
* K's pull-up also starts the cell: with VBIAS at 0 it lifts K and so VBIAS.
XRK1 VCC nk VEE rppd w=0.5e-6 l=10e-6 m=1 b=0
XRK2 nk k VEE rppd w=0.5e-6 l=10e-6 m=1 b=0
* BETA HELPER
* QH sources the row's base current; QHC, a fixed-base device, keeps QH under the bar.
XQHC VCC VCC nh VEE npn13G2 Nx=1
XQH nh k VBIAS VEE npn13G2 Nx=1
* QP and RP pull VBIAS down with about 0.23 mA, so that QH never runs near zero current.
* A diode rather than a resistor on VBIAS keeps poly off the pin's net.
XQP VBIAS VBIAS np VEE npn13G2 Nx=1
XRP np VEE VEE rppd w=0.5e-6 l=5.5e-6 m=1 b=0
.ends itrim_bias
