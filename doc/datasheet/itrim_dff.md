# itrim_dff

Master-slave ECL D flip-flop, the retiming flip-flop of the library. It samples D on the
rising edge of CK. Both latches are drawn by the latch's script with their hold pairs at
Nx = 2, which keeps the pair out of high injection, so that the kit's mismatch cannot upset a
held value (design review S10). The master `itrim_latch_m` has no followers, and its
hold-side clock device is Nx = 2, so that it opens only after the slave has closed (design
review S2). The slave `itrim_latch_s` gives the outputs both levels through Nx = 2 followers
at 1.5 times the latch's current. The cell is 86.40 x 26.46 um on the Itrim template
(180 sites).

## Pins

Levels are for VCC = vdd and VEE = 0 V. L1 is the collector level and L2 one follower VBE
below it. The bounds are those of the logic check (`levels` in signoff/itrim.toml), and the
measured levels come from the first run of the `toggle` bench (doc/template.md, section 6).

| pin | direction | level | bound | measured, tt | measured, ss |
|---|---|---|---|---|---|
| D, DN | input | L1 | vdd - 0.3 V to vdd | | |
| CK, CKN | input | L2 | vdd - 1.2 V to vdd - 0.9 V | | |
| Q, QN | output | L1 | low under vdd - 0.25 V, high over vdd - 0.05 V | low vdd - 0.299 V | low vdd - 0.286 V |
| QE, QEN | output | L2 | low under vdd - 1.04 V, high over vdd - 0.93 V | high 2.420 V (vdd - 0.881 V) | high 2.164 V (vdd - 0.806 V) |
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
| swing of Q, single-ended | `dff.swing_mv` | tt | 294.43 mV | 5 % | sim run |
| swing of Q, single-ended | `dff.swing_mv` | ss | 281.82 mV | 5 % | sim run |
| tail current, greater of the two latches | `dff.tail_ma` | tt | 3.0123 mA | 3 % | sim run |
| tail current, greater of the two latches | `dff.tail_ma` | ss | 2.7003 mA | 3 % | sim run |
| supply current | `dff.supply_ma` | tt | 10.008 mA | 3 % | sim run |
| supply current | `dff.supply_ma` | ss | 8.6203 mA | 3 % | sim run |
| power | `dff.power_mw` | tt | 33.03 mW | 3 % | sim run |
| power | `dff.power_mw` | ss | 25.60 mW | 3 % | sim run |
| clock-to-Q, worst of Q and QE edges | `dff.clk_q_ps` | tt | 11.41 ps | 5 % | sim run |
| clock-to-Q, worst of Q and QE edges | `dff.clk_q_ps` | ss | 14.648 ps | 5 % | sim run |
| maximum toggle rate, divide-by-two | `toggle.fmax_ghz` | tt | 72.5 GHz | 10 % | toggle run |
| maximum toggle rate, divide-by-two | `toggle.fmax_ghz` | ss | 51.875 GHz | 10 % | toggle run |
| slowest clock edge (20 to 80 %) that divides at 1 GHz | `toggle.slow_edge_ps` | tt | 100 ps | 25 % | toggle run |
| slowest clock edge (20 to 80 %) that divides at 1 GHz | `toggle.slow_edge_ps` | ss | 100 ps | 25 % | toggle run |
| setup of D before the rising CK, greater of D rising and falling | `meta.setup_ps` | tt | 6.25 ps | 5 % | meta run |
| setup of D before the rising CK, greater of D rising and falling | `meta.setup_ps` | ss | 9.5898 ps | 5 % | meta run |
| hold of D after the rising CK, greater of D rising and falling | `meta.hold_ps` | tt | -1.1328 ps | 0.06 ps | meta run |
| hold of D after the rising CK, greater of D rising and falling | `meta.hold_ps` | ss | 1.1523 ps | 5 % | meta run |
| metastability constant, clock-to-Q against ln of the offset, worst of both data edges | `meta.tau_ps` | tt | 4.5171 ps | 5 % | meta run |
| metastability constant, clock-to-Q against ln of the offset, worst of both data edges | `meta.tau_ps` | ss | 7.8256 ps | 5 % | meta run |
| growth constant of the master released at balance, worse of both signs | `meta.tau_growth_ps` | tt | 4.4318 ps | 5 % | meta run |
| growth constant of the master released at balance, worse of both signs | `meta.tau_growth_ps` | ss | 7.7181 ps | 5 % | meta run |
| area | `itrim_dff.area_um2` | tt | 2286.14 um2 | 1 % | layout |
| area | `itrim_dff.area_um2` | ss | 2286.14 um2 | 1 % | layout |

Runs:
- sim run: `signoff sim signoff/itrim.toml dff toggle race headroom meta` of 2026-12-21,
  bench `dff` (benches/speed.tcl itrim_dff), on the cells with the Nx = 2 hold pairs and
  `itrim_bias`.
- toggle run: the same run, bench `toggle` (benches/toggle.tcl).
- meta run: the same run, bench `meta` (benches/meta.tcl).
- race run: the same run, bench `race` (benches/race.tcl), ten mismatch samples a corner.
- layout: signoff's own area figure, the cell's outline.

The edges of the clock-to-Q, at each corner:

| edge | tt | ss |
|---|---|---|
| CK to Q rising, falling | 9.467, 9.499 ps | 11.782, 11.820 ps |
| CK to QE rising, falling | 11.410, 11.381 ps | 14.582, 14.648 ps |

The hold time at tt is negative, so its tolerance is 0.06 ps, one step of the hold search
(0.059 ps) and under half the value.

The toggle rate is searched over 1, 2, 5, 10, 20 to 100 GHz in steps of 10 GHz and then four
bisections, so it is known to 0.625 GHz. The slowest edge is one of 3, 10, 20, 50, 100, 200
and 300 ps, so a 25 % tolerance fails on both neighbours of 100 ps.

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

## Storing at a slow clock edge

The `race` bench (race run) drives CK CKN with both edges at the 50 ps max_transition of the
Liberty, and D DN with 14 ps edges, events 500 ps apart: D = 1, CK rises, D falls while CK is
high, CK falls, CK rises, D rises while CK is high, CK falls, CK rises. Q QN drive one
`itrim_latch`'s data pair and QE QEN another's clock pair, and VBIAS comes from one
`itrim_bias`. Each of ten samples of the kit's mismatch (its mismatch sections of the HBT,
resistor and capacitor models, fixed seeds) must keep the value taken at each rising edge
until the next one. Every sample stores at tt and ss (row `dff_race`). The least Q - QN over
the held periods is the margin:

| | tt | ss |
|---|---|---|
| samples storing correctly | 10 of 10 | 10 of 10 |
| least margin of Q - QN, worst sample | 160.1 mV (sample 4) | 151.8 mV (sample 8) |

## Setup, hold and metastability

The `meta` bench drives the flip-flop with 14 ps clock and data edges into the
fanout-of-four load (doc/speed.md, section 6, meta run). Setup and hold come from the
characteriser's own search, so they mean what the Liberty's mean. The metastability
constant is the slope of the clock-to-Q against the natural log of the data offset from the
point at which the flip-flop stays balanced, swept over the decades 1e-12 to 1e-17 s on both
sides of that point. The growth constant is measured separately, with the master released
from balance, and the two agree within 1.9 % at tt and 1.4 % at ss.

| figure | D rising, tt | D falling, tt | D rising, ss | D falling, ss |
|---|---|---|---|---|
| setup | 6.0742 ps | 6.2500 ps | 9.2383 ps | 9.5898 ps |
| hold | -1.1328 ps | -1.1914 ps | 1.1523 ps | 1.0352 ps |
| balance, data crossing before the clock's | 3.5046 ps | 3.6517 ps | 3.7501 ps | 3.9084 ps |
| tau, data early (new value) | 4.379 ps | 4.377 ps | 7.659 ps | 7.662 ps |
| tau, data late (old value) | 4.517 ps | 4.512 ps | 7.818 ps | 7.826 ps |

Every fit spans 1e-14 to 1e-17 s at tt and 1e-13 to 1e-17 s at ss. Tau meets the library's
5 ps at tt and misses it at ss by 2.83 ps (design review M1). A hand figure of the master's
growth, C / (gm - 1/RL) at balance, gives 3.72 ps at tt and 6.08 ps at ss
(doc/speed.md, section 6).

![Clock-to-Q against the data offset from balance](itrim_dff_meta.png)

## Timing views

The Liberty files `lib/itrim_typ_3p30V_25C.lib` (tt) and `lib/itrim_slow_2p97V_125C.lib` (ss)
give this cell's delays, transitions, setup and hold, capacitances and leakage, and the
`specify` block of `cells/itrim_dff/itrim_dff.v` comes from the typical one. They are
characterised with every pair starting at its crossing, the self-heating of a toggling path,
so their delays can differ by about 10 % from this datasheet's, whose bench starts from a held state
(Characterisation and the Liberty views, section Self-heating). Setup and hold of D against the rising CK are 6.48 ps and 0.16 ps at tt and 9.53 ps and
1.09 ps at ss, for D rising with 5 ps clock and data edges, and the Liberty holds them at 5
and 50 ps edges. Interpolated linearly to 14 ps edges its setup reads 9.06 ps (D rising, tt),
3.0 ps over the `meta` bench's 6.07 ps, so a tool that interpolates the Liberty is
pessimistic there (design review M7).

## Choosing the cell

- The flip-flop is specified for clock edges up to 50 ps (20 to 80 %), the max_transition
  of CK and CKN, at which every mismatch sample of the `race` bench stores at tt and ss.
  Drive CK from QE QEN of another Itrim cell or from a clock buffer with edges inside that.
- Take outputs to other cells' clock pairs from QE QEN, and to data pairs from Q QN. QE is
  about 2 ps (tt) to 3 ps (ss) slower than Q because of the follower.
- The clock-to-Q at ss is 14.648 ps against the 15 ps the library is held to, so a load
  heavier than fanout of four on QE QEN, or a slower clock edge, will take it past.
- The cell draws its current whether it switches or not, so its power is the supply current
  times VCC at any clock rate.

Compared with the kit's sg13g2_dfrbp_1, at its Liberty's typical corner
(`sg13g2_stdcell_typ_1p20V_25C`):

| | itrim_dff (tt) | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area | 2286.1 um2 | 52.6 um2 | 43.5 |
| clock-to-Q | 11.4 ps (fanout of four, 14 ps clock edge) | 189.9 ps rising, 172.3 ps falling (1 fF, 18.6 ps clock edge) | 1/16.6 |
| power at rest | 33.0 mW | 567 pW leakage | 5.8e7 |
| energy of a Q transition | 3.3 pJ a cycle at 10 GHz, the static power | about 0.030 pJ (internal power of Q at 1 fF) | 110 |

The CMOS flip-flop's own clock-to-Q of about 0.19 ns already takes two periods of a 10 GHz
clock, so it cannot retime at the rates this cell is built for.
