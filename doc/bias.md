# Tail bias cell `itrim_bias`

Every tail source in the library is an npn13G2 Nx = 1 with its base on VBIAS and its emitter
through RE (rppd 2.8 x 1.77 um, 189 ohm) to VEE. Its current is
(VBIAS - VBE) / RE, and a cell's swing is that current times its rppd load RL. Both
resistors are rppd, so the swing is (VBIAS - VBE) RL / RE and the resistor corner cancels if
VBIAS - VBE, the voltage across RE, stays put. `itrim_bias` holds that voltage near 0.57 V
over supply and temperature, and sources the row's base current through a helper.

## Circuit

The cell is a Brokaw-type loop. XQ1 (Nx = 1) and XQ2 (Nx = 8) share their bases on VBIAS
and run at equal collector currents, which a comparator forces. The difference of their
VBE (VT ln 8 plus ohmic drops, 62.7 mV at tt) lies across R2, so each carries
I = dVBE / R2, about 0.32 mA, and R1 below both carries 2I. VBIAS is then
VBE1(I) + 2 I R1, and the tails on the track see VBIAS - VBE(tail) = 2 I R1 - VT ln(3.0 mA / I),
because a tail runs at about nine times XQ1's current density.

| device | kind, size | between | role |
|---|---|---|---|
| XQ1, XQ2 | npn13G2 Nx = 1, Nx = 8 | c1, c2 / VBIAS / x, e2 | reference pair |
| XR2A, XR2B, XR2P | rsil 1 x 10.35 um twice, rppd 6 x 0.5 um | e2 to x | dVBE resistor, 194.8 ohm |
| XR1 | rppd 1 x 3.95 um | x to VEE | 2I, sets VBIAS |
| XQC1, XQC2 | npn13G2 Nx = 1 | a, b / n1 / c1, c2 | cascodes, bases on n1 |
| XQD, XRD1, XRD2 | npn13G2 (base and collector on VCC), rppd 0.5 x 10 um twice | VCC to n1 to VEE | n1 = VCC - VBE |
| XRA, XRB | rppd 0.5 x 5.5 um | VCC to a, b | equal loads, about 1 V |
| XQA, XQB, XQT, XRT | npn13G2, rppd 0.5 x 6.5 um | k, n1 / b, a / s | comparator, its tail on VBIAS |
| XRK1, XRK2 | rppd 0.5 x 10 um twice | VCC to k | XQA's load and the start-up pull-up |
| XQH, XQHC | npn13G2 | VCC to nh to VBIAS | beta helper and its fixed-base cascode |
| XQP, XRP | npn13G2 (diode), rppd 0.5 x 5.5 um | VBIAS to VEE | helper's minimum current, 0.23 mA |

The loop closes through XQH. If VBIAS rises above the balance, XQ1's current grows faster
than XQ2's (R1 alone against R1 plus R2), node a falls below b, XQA takes more of the
comparator's current, K falls and XQH lowers VBIAS. XQA sits on XQ2's side for that reason.
Only XQA's collector current is used. XRK1 and XRK2 also start the cell: with VBIAS at 0 the comparator carries nothing, K rises
to VCC and XQH lifts VBIAS. An operating point without a node set finds the working state
at every corner of the bias bench.

We keep poly off the VBIAS net. The helper's pull-down is the diode XQP with its resistor
on the emitter side, because an rppd hung on VBIAS made signoff's lef check count its body
as 5 um2 of gate against Magic's ANTENNAGATEAREA of 53.6 um2 (design review V4).

## Levels

Every HBT has its collector one level above its emitter, as in the logic cells
(doc/template.md, section 6). Two devices need help to stay under the 1.4 V bar:

- XQ1 and XQ2 would see VBIAS + VBE - (VBIAS - VBE), about 1.8 V, with their collectors on
  the loads. The cascodes XQC1 and XQC2 put their collectors on VCC - 2 VBE instead.
- XQH, a follower from VCC to VBIAS, would see about 1.8 V (design review D9). XQHC, a
  fixed-base device with its base on VCC, puts XQH's collector one VBE below VCC.
- XQB, the comparator's second device, has its inputs 1 V under VCC. With a load to VCC it
  would see about 1.8 V once switched off, so its collector sits on n1 and its VCE is RA's
  drop whether it conducts or not (design review V5).

The headroom bench judges every device of the cell in each of its states (doc/template.md,
section 6, table "itrim_bias").

## Choosing the reference

The figure to hold is the swing, and so the current over RE's own resistor corner.

- A resistor from VCC into a diode-connected replica of the tail carries (VCC - VBIAS) / R,
  with 1.8 V across R. The supply's 10 % then moves the tail by 18 %, and the ss corner's
  2.97 V would take the swing under `dff_swing`'s 250 mV. We dropped it by that hand
  calculation.
- A reference pair at the tails' own density (3 mA in Nx = 1) mirrors them exactly, but
  there the ohmic drops of XQ1 hide dVBE. In a throw-away schematic run the two currents
  did not cross at any VBIAS from 1.0 to 2.0 V with R2 from 28 to 60 ohm, so we run the
  pair at 0.32 mA and let R1 carry the difference of densities.
- dVBE is proportional to T. Over an rsil resistor (+3100 ppm/K) the current is nearly
  flat, but it then follows rsil's corner (6.02 to 7.98 ohm/sq) while RL follows rppd's. A
  short rppd in series (XR2P, 33 ohm of 195) trades a little of the temperature term for
  the corner and leaves the current slightly rising with temperature, which lifts the hot
  slow corner, whose resistors are high.

## What the swing moves by

From the bias run of the datasheet (doc/datasheet/itrim_bias.md), the DC swing of an
`itrim_latch` on this VBIAS and 7 standard tails:

| change | tt models | ss models (wcs) |
|---|---|---|
| supply 2.97 to 3.63 V, corner's temperature | 292.50 to 303.52 mV (-2.0 %, +1.7 %) | 286.08 to 300.79 mV (0, +5.1 %) |
| temperature -40 to 125 C, corner's supply | 291.14 to 305.59 mV (-2.4 %, +2.4 %) | 282.27 to 286.08 mV (-1.3 %, 0) |
| typical to wcs resistors, 3.3 V 25 C | 298.39 to 290.69 mV (-2.6 %) | |
| all 9 points of a corner | 8.6 % of 298.39 mV | 6.5 % of 286.08 mV |

The fixed 1.5 V that biased the cells before moved the same latch's swing from 265.8 mV at
-40 C to 311.7 mV at 125 C (typical models, 3.3 V), 16 % of its 284.0 mV at 25 C, in a
throw-away schematic run. The supply term comes mostly from the tails themselves, whose
collectors follow vdd (doc/datasheet/itrim_bias.md).

## Layout

The cell is 57.6 um wide. The lower band holds XQ1, XQ2 (Nx = 8, 19.65 um), XQT and XQP,
the upper band the cascodes, XQD, the comparator pair and the helper. A bank of eleven
resistors fills the right end, and XRP stands beside XQP. The lower band's emitters reach the bank on Metal1 runs
between the bands, and the upper band's collectors and bases on Metal2 runs above it. A run
that ends further right lies higher, so that no drop to a resistor crosses another run.
VBIAS reaches the Metal3 track through Via2 at each base and at XQH's emitter (two cuts for
its up to 0.5 mA).
