# itrim_latch

ECL D-latch with emitter-follower outputs. It is transparent while CK is high and holds
while CK is low. A data pair and a cross-coupled hold pair share one collector load pair
(RL, 99.8 ohm typ.), and a clock pair on an npn13G2 tail source with emitter degeneration
(RE, 189.0 ohm) steers the tail to one or the other. The followers give each output a second
copy one VBE lower. The cell is 38.88 x 26.46 um on the Itrim template (81 sites).

## Pins

Levels are for VCC = vdd and VEE = 0 V. L1 is the collector level and L2 one follower VBE
below it. The bounds are those of the logic check (`levels` in signoff/itrim.toml), and the
measured levels are the `itrim_dff` slave's, which is this cell (doc/template.md, section 6).

| pin | direction | level | bound | measured, tt | measured, ss |
|---|---|---|---|---|---|
| D, DN | input | L1 | vdd - 0.3 V to vdd | | |
| CK, CKN | input | L2 | vdd - 1.2 V to vdd - 0.9 V | | |
| Q, QN | output | L1 | low under vdd - 0.25 V, high over vdd - 0.05 V | low vdd - 0.299 V | low vdd - 0.284 V |
| QE, QEN | output | L2 | low under vdd - 1.04 V, high over vdd - 0.93 V | high 2.401 V (vdd - 0.899 V) | high 2.143 V (vdd - 0.827 V) |
| VBIAS | input | tail bias | from `itrim_bias`, one a VBIAS net | 1.533 V | 1.474 V |
| VCC, VEE | supply | | 3.3 V (tt), 2.97 V (ss), 0 V | | |

A pair is P then N on adjacent Metal2 tracks, and a pin is logic 1 when P is above N.

## Figures

Every figure is taken on the netlist of `signoff extract` (Magic extraction with parasitic
capacitance) and is a row of `signoff/datasheet.toml`, so each `make test` checks it
against a fresh ngspice run.

| figure | signoff figure | corner | value | tolerance | run |
|---|---|---|---|---|---|
| swing of Q, single-ended | `latch.swing_mv` | tt | 292.2 mV | 5 % | sim run |
| swing of Q, single-ended | `latch.swing_mv` | ss | 267.71 mV | 5 % | sim run |
| tail current | `latch.tail_ma` | tt | 3.0084 mA | 3 % | sim run |
| tail current | `latch.tail_ma` | ss | 2.691 mA | 3 % | sim run |
| supply current | `latch.supply_ma` | tt | 5.6826 mA | 3 % | sim run |
| supply current | `latch.supply_ma` | ss | 4.8735 mA | 3 % | sim run |
| power | `latch.power_mw` | tt | 18.753 mW | 3 % | sim run |
| power | `latch.power_mw` | ss | 14.474 mW | 3 % | sim run |
| clock-to-Q, worst of Q and QE edges | `latch.clk_q_ps` | tt | 11.308 ps | 5 % | sim run |
| clock-to-Q, worst of Q and QE edges | `latch.clk_q_ps` | ss | 14.476 ps | 5 % | sim run |
| D-to-Q while transparent, worst of Q and QE edges | `latch.d_q_ps` | tt | 10.536 ps | 5 % | sim run |
| D-to-Q while transparent, worst of Q and QE edges | `latch.d_q_ps` | ss | 13.344 ps | 5 % | sim run |
| area | `itrim_latch.area_um2` | tt | 1028.76 um2 | 1 % | layout |
| area | `itrim_latch.area_um2` | ss | 1028.76 um2 | 1 % | layout |

Runs:
- sim run: `signoff sim signoff/itrim.toml latch` of 2026-12-20, bench `latch`
  (benches/speed.tcl itrim_latch), on the cells of issue 10 with `itrim_bias`.
- layout: signoff's own area figure, the cell's outline.

The edges of each delay, at each corner:

| edge | tt | ss |
|---|---|---|
| CK to Q rising, falling | 8.291, 8.282 ps | 10.089, 10.307 ps |
| CK to QE rising, falling | 11.143, 11.308 ps | 14.347, 14.476 ps |
| D to Q rising, falling | 7.525, 6.544 ps | 9.053, 8.215 ps |
| D to QE rising, falling | 10.536, 9.711 ps | 13.344, 12.722 ps |

The maximum toggle rate and the slowest clock edge are figures of `itrim_dff`, whose divider
they come from (doc/datasheet/itrim_dff.md). A latch alone has no toggle rate.

## With the bias cell

Until issue 10 the figures were taken with VBIAS from an ideal 1.5 V source. With
`itrim_bias` the tail carries 5.0 % more at tt (2.8651 to 3.0084 mA) and 3.6 % less at ss
(2.7906 to 2.691 mA), because the cell holds 0.57 V across RE where the fixed source gave
0.54 V at tt and more at 125 C. The swing follows (279.33 to 292.2 mV at tt, 278.17 to
267.71 mV at ss) and the supply current with it. Clock-to-Q moved by +0.07 ps at tt and
-0.06 ps at ss, and D-to-Q by +0.12 and -0.06 ps.

## Conditions

- Load: fanout of four. Q QN drive the data pairs of four `itrim_latch`, and QE QEN drive
  the clock pairs of four more.
- Clock: 5 GHz, a differential trapezoid at the L2 levels, 300 mV swing, 14 ps from 20 to
  80 %. D DN change in the middle of clock low with the same edge. A second copy of the cell
  is held transparent for D-to-Q.
- Delays run from the crossing of the input pair to the crossing of the output pair. The
  swing is Q sampled 20 ps before each rising clock crossing, and the currents are means over
  8 clock periods.
- VBIAS comes from one `itrim_bias` shared by the cell and its eight loads, as on the chip.

## Timing views

The Liberty files `lib/itrim_typ_3p30V_25C.lib` (tt) and `lib/itrim_slow_2p97V_125C.lib` (ss)
give this cell's delays, transitions, setup and hold, capacitances and leakage, and the
`specify` block of `cells/itrim_latch/itrim_latch.v` comes from the typical one. They are
characterised with every pair starting at its crossing, the self-heating of a toggling path,
so their delays can differ by about 10 % from this datasheet's, whose bench starts from a held state
(Characterisation and the Liberty views, section Self-heating). Setup and hold of D against the falling CK that closes the latch are 3.20 ps and 0.16 ps at tt and 3.91 ps and 0.63 ps at ss, for D rising with 5 ps edges.

## Choosing the cell

- The latch is the retiming and divider building block. In a flip-flop, use `itrim_dff`,
  whose master is a variant of this cell that opens later on the falling clock edge.
- Take outputs to other cells' clock pairs from QE QEN, and to data pairs from Q QN. QE is
  about 3 ps slower than Q because of the follower.
- The cell draws its current whether it switches or not, so its power is the supply current
  times VCC at any clock rate.
- Compared with the kit's sg13g2_dfrbp_1 (its Liberty `sg13g2_stdcell_typ_1p20V_25C`, 52.6 um2,
  567 pW leakage), the latch is 19.6 times the area of a whole CMOS flip-flop, and its
  18.8 mW is drawn at rest. Its clock-to-Q is about 17 times shorter than that flip-flop's
  (189.9 ps, CLK to Q rising, 18.6 ps input edge and 1 fF load).
