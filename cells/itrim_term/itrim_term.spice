* itrim_term differential rppd load and termination, LVS reference
.subckt itrim_term P N VBIAS VCC VEE
* Each side is 50 ohm to VCC, half of a 100 ohm differential line, with the model's two end
* contacts (7 ohm) counted: 260 ohm/sq x 1.65 / 10 + 2 x 3.5 ohm = 49.9 ohm typ.
* 10 um of width carries 12 mA at the kit's 1.2 mA/um, twice the 6 mA a side that a 300 mV
* swing on 50 ohm needs. VBIAS only passes through on the template's track.
XRP VCC P VEE rppd w=10e-6 l=1.65e-6 m=1 b=0
XRN VCC N VEE rppd w=10e-6 l=1.65e-6 m=1 b=0
.ends itrim_term
