# itrim_dff

Master-slave ECL D flip-flop, the retiming flip-flop of the library. It samples D on the
rising edge of CK. The master is `itrim_latch_m`, the latch's core without followers and with
its hold-side clock device at Nx = 2, so that it opens only after the slave has closed
(design review S2). The slave is an `itrim_latch`, which gives the outputs both levels. The
cell is two latches side by side, 77.76 x 26.46 um on the Itrim template (162 sites).

## Pins

Levels are for VCC = vdd and VEE = 0 V. L1 is the collector level and L2 one follower VBE
below it. The bounds are those of the logic check (`levels` in signoff/itrim.toml), and the
measured levels come from the first run of the `toggle` bench (doc/template.md, section 6).

| pin | direction | level | bound | measured, tt | measured, ss |
|---|---|---|---|---|---|
| D, DN | input | L1 | vdd - 0.3 V to vdd | | |
| CK, CKN | input | L2 | vdd - 1.2 V to vdd - 0.9 V | | |
| Q, QN | output | L1 | low under vdd - 0.25 V, high over vdd - 0.05 V | low vdd - 0.299 V | low vdd - 0.284 V |
| QE, QEN | output | L2 | low under vdd - 1.04 V, high over vdd - 0.93 V | high 2.401 V (vdd - 0.899 V) | high 2.143 V (vdd - 0.827 V) |
| VBIAS | input | tail bias | from `itrim_bias`, one a VBIAS net | 1.533 V | 1.475 V |
| VCC, VEE | supply | | 3.3 V (tt), 2.97 V (ss), 0 V | | |

A pair is P then N on adjacent Metal2 tracks, and a pin is logic 1 when P is above N. CK and
CKN also have the cell's two Metal3 clock runs as pin shapes (doc/template.md, section 4).

## Figures

Every figure is taken on the netlist of `signoff extract` (Magic extraction with parasitic
capacitance) and is a row of `signoff/datasheet.toml`, so each `make test` checks it
against a fresh ngspice run.

| figure | signoff figure | corner | value | tolerance | run |
|---|---|---|---|---|---|
| swing of Q, single-ended | `dff.swing_mv` | tt | 292.79 mV | 5 % | sim run |
| swing of Q, single-ended | `dff.swing_mv` | ss | 272.45 mV | 5 % | sim run |
| tail current, greater of the two latches | `dff.tail_ma` | tt | 3.0104 mA | 3 % | sim run |
| tail current, greater of the two latches | `dff.tail_ma` | ss | 2.6986 mA | 3 % | sim run |
| supply current | `dff.supply_ma` | tt | 8.688 mA | 3 % | sim run |
| supply current | `dff.supply_ma` | ss | 7.5624 mA | 3 % | sim run |
| power | `dff.power_mw` | tt | 28.67 mW | 3 % | sim run |
| power | `dff.power_mw` | ss | 22.46 mW | 3 % | sim run |
| clock-to-Q, worst of Q and QE edges | `dff.clk_q_ps` | tt | 11.369 ps | 5 % | sim run |
| clock-to-Q, worst of Q and QE edges | `dff.clk_q_ps` | ss | 14.667 ps | 5 % | sim run |
| maximum toggle rate, divide-by-two | `toggle.fmax_ghz` | tt | 90 GHz | 10 % | toggle run |
| maximum toggle rate, divide-by-two | `toggle.fmax_ghz` | ss | 64.375 GHz | 10 % | toggle run |
| slowest clock edge (20 to 80 %) that divides at 1 GHz | `toggle.slow_edge_ps` | tt | 50 ps | 25 % | toggle run |
| slowest clock edge (20 to 80 %) that divides at 1 GHz | `toggle.slow_edge_ps` | ss | 50 ps | 25 % | toggle run |
| setup of D before the rising CK, greater of D rising and falling | `meta.setup_ps` | tt | 5.5469 ps | 5 % | meta run |
| setup of D before the rising CK, greater of D rising and falling | `meta.setup_ps` | ss | 8.0664 ps | 5 % | meta run |
| hold of D after the rising CK, greater of D rising and falling | `meta.hold_ps` | tt | -0.1367 ps | 0.06 ps | meta run |
| hold of D after the rising CK, greater of D rising and falling | `meta.hold_ps` | ss | 2.0312 ps | 5 % | meta run |
| metastability constant, clock-to-Q against ln of the offset, worst of both data edges | `meta.tau_ps` | tt | 7.0791 ps | 5 % | meta run |
| metastability constant, clock-to-Q against ln of the offset, worst of both data edges | `meta.tau_ps` | ss | 13.4312 ps | 5 % | meta run |
| growth constant of the master released at balance, worse of both signs | `meta.tau_growth_ps` | tt | 6.9354 ps | 5 % | meta run |
| growth constant of the master released at balance, worse of both signs | `meta.tau_growth_ps` | ss | 13.2903 ps | 5 % | meta run |
| area | `itrim_dff.area_um2` | tt | 2057.53 um2 | 1 % | layout |
| area | `itrim_dff.area_um2` | ss | 2057.53 um2 | 1 % | layout |

Runs:
- sim run: `signoff sim signoff/itrim.toml dff` of 2026-12-20, bench `dff`
  (benches/speed.tcl itrim_dff), on the cells of issue 10 with `itrim_bias`.
- toggle run: `signoff sim signoff/itrim.toml toggle` of 2026-12-20, bench `toggle`
  (benches/toggle.tcl), on the same cells.
- meta run: `signoff sim signoff/itrim.toml meta` of 2026-12-20, bench `meta`
  (benches/meta.tcl), on the same cells.
- layout: signoff's own area figure, the cell's outline.

The edges of the clock-to-Q, at each corner:

| edge | tt | ss |
|---|---|---|
| CK to Q rising, falling | 8.337, 8.336 ps | 10.262, 10.479 ps |
| CK to QE rising, falling | 11.190, 11.369 ps | 14.540, 14.667 ps |

The hold time at tt is negative, so its tolerance is 0.06 ps, one step of the hold search
(0.059 ps) and under half the value.

The toggle rate is searched over 1, 2, 5, 10, 20 to 100 GHz in steps of 10 GHz and then four
bisections, so it is known to 0.625 GHz. The slowest edge is one of 3, 10, 20, 50, 100, 200
and 300 ps, so a 25 % tolerance fails on both neighbours of 50 ps.

## With the bias cell

Until issue 10 the figures were taken with VBIAS from an ideal 1.5 V source. With
`itrim_bias` the tails carry 5.1 % more at tt (2.8654 to 3.0104 mA) and 3.3 % less at ss
(2.792 to 2.6986 mA), because the cell holds 0.57 V across RE where the fixed source gave
0.54 V at tt and more at 125 C. The swing follows (279.79 to 292.79 mV at tt, 280.65 to
272.45 mV at ss), and so does the supply current (8.4041 to 8.688 mA, 7.7471 to
7.5624 mA). Clock-to-Q moved by +0.04 ps at tt and +0.02 ps at ss, which leaves 0.33 ps to
the 15 ps row at ss. The toggle rate fell from 91.25 to 90 GHz at tt and from 65 to
64.375 GHz at ss, two and one steps of the search, and the slowest edge stayed 50 ps.

## Conditions

- Load: fanout of four. Q QN drive the data pairs of four `itrim_latch`, and QE QEN drive
  the clock pairs of four more.
- Clock for the delays and currents: 5 GHz, a differential trapezoid at the L2 levels, 300 mV
  swing, 14 ps from 20 to 80 %. D DN change in the middle of clock low with the same edge.
- Clock for the toggle rate: a differential trapezoid at the DFF's own QE levels, 300 mV
  swing, 3 ps from 20 to 80 %. The flip-flop divides with QN to D and Q to DN, and its QE QEN
  clock a second `itrim_dff`.
- Delays run from the crossing of the input pair to the crossing of the output pair. The
  swing is Q sampled 20 ps before each rising clock crossing, and the currents are means over
  8 clock periods.
- VBIAS comes from one `itrim_bias` shared by the cell and its eight loads, as on the chip.

## Setup, hold and metastability

The `meta` bench drives the flip-flop with 14 ps clock and data edges into the
fanout-of-four load (doc/speed.md, section 6, meta run). Setup and hold come from the
characteriser's own search, so they mean what the Liberty's mean. The metastability
constant is the slope of the clock-to-Q against the natural log of the data offset from the
point at which the flip-flop stays balanced, swept over the decades 1e-12 to 1e-17 s on both
sides of that point. The growth constant is measured separately, with the master released
from balance, and the two agree within 2.1 % at tt and 1.1 % at ss.

| figure | D rising, tt | D falling, tt | D rising, ss | D falling, ss |
|---|---|---|---|---|
| setup | 5.5469 ps | 4.7852 ps | 8.0664 ps | 7.2461 ps |
| hold | -0.8398 ps | -0.1367 ps | 1.3867 ps | 2.0312 ps |
| balance, data crossing before the clock's | 3.2665 ps | 2.0616 ps | 3.3714 ps | 1.6757 ps |
| tau, data early (new value) | 6.913 ps | 6.965 ps | 13.324 ps | 13.328 ps |
| tau, data late (old value) | 7.010 ps | 7.079 ps | 13.347 ps | 13.431 ps |

Every fit spans 1e-13 to 1e-17 s, except D falling early at ss (1e-12 to 1e-17 s). Tau misses
the library's 5 ps at both corners, by 2.1 ps at tt and 8.4 ps at ss (design review M1).
A hand figure of the master's growth, C / (gm - 1/RL) at balance, gives 5.88 ps at tt and
10.14 ps at ss (doc/speed.md, section 6).

![Clock-to-Q against the data offset from balance](itrim_dff_meta.png)

## Timing views

The Liberty files `lib/itrim_typ_3p30V_25C.lib` (tt) and `lib/itrim_slow_2p97V_125C.lib` (ss)
give this cell's delays, transitions, setup and hold, capacitances and leakage, and the
`specify` block of `cells/itrim_dff/itrim_dff.v` comes from the typical one. They are
characterised with every pair starting at its crossing, the self-heating of a toggling path,
so their delays can differ by about 10 % from this datasheet's, whose bench starts from a held state
(Characterisation and the Liberty views, section Self-heating). Setup and hold of D against the rising CK are 4.61 ps and 0.63 ps at tt and 6.25 ps and 1.56 ps at ss, for D rising with 5 ps clock and data edges; the Liberty holds them at 5 and 50 ps edges. Interpolated linearly to 14 ps edges its setup reads 7.5 ps (D rising, tt), 2 ps over the `meta` bench's 5.55 ps, so a tool that interpolates the Liberty is pessimistic there (design review M7).

## Choosing the cell

- The flip-flop is specified for clock edges up to 50 ps (20 to 80 %). With the logic check's
  vectors it stores correctly up to 57 ps at ss and 65 ps at tt, and fails at 60 ps at ss
  (design review S2). Drive CK from QE QEN of another Itrim cell or from a clock buffer with
  edges inside that.
- Take outputs to other cells' clock pairs from QE QEN, and to data pairs from Q QN. QE is
  about 3 ps slower than Q because of the follower.
- The clock-to-Q at ss is 14.667 ps against the 15 ps the library is held to, so a load
  heavier than fanout of four on QE QEN, or a slower clock edge, will take it past.
- The cell draws its current whether it switches or not, so its power is the supply current
  times VCC at any clock rate.

Compared with the kit's sg13g2_dfrbp_1, at its Liberty's typical corner
(`sg13g2_stdcell_typ_1p20V_25C`):

| | itrim_dff (tt) | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area | 2057.5 um2 | 52.6 um2 | 39.1 |
| clock-to-Q | 11.4 ps (fanout of four, 14 ps clock edge) | 189.9 ps rising, 172.3 ps falling (1 fF, 18.6 ps clock edge) | 1/16.7 |
| power at rest | 28.7 mW | 567 pW leakage | 5.1e7 |
| energy of a Q transition | 2.9 pJ a cycle at 10 GHz, the static power | about 0.030 pJ (internal power of Q at 1 fF) | 96 |

The CMOS flip-flop's own clock-to-Q of about 0.19 ns already takes two periods of a 10 GHz
clock, so it cannot retime at the rates this cell is built for.
