# Speed of `itrim_latch` and `itrim_dff`

Requirement 2 (architecture, section 3.6; review E2): the divider's highest toggle rate, and
the clock-to-Q, swing and tail current of the latch and the DFF, at tt and ss, on the
netlists of `signoff extract`. These figures go into the datasheets of the next step. Runs
named below:

- **signoff run**: `signoff run signoff/itrim.toml` of 2026-12-20 (issue 8), benches
  `toggle` and `dff`; each prints its figures into
  `build/signoff/itrim/spec/<bench>/<corner>/command.log`.
- **sim runs**: `signoff sim signoff/itrim.toml <bench> --corner <tt|ss>` of the same day,
  for the `latch` bench (no spec row reads it, so `signoff run` leaves it out) and for the
  CPU times below.
- **check runs**: the comparisons of tests/test_speed_bench.py, run with its functions on
  the same extracted netlists (2026-12-20); the test file asserts them in every `make test`.

## 1. Benches
All three are `[[bench]]` commands of signoff/itrim.toml, written in Tcl (`benches/`), one
ngspice thread a run, fixed counts and no time limits. `benches/lib.tcl` holds what they
share with each other and with the headroom bench: VBIAS and S, the environment, the netlist
reader, the ngspice runner and what counts as a failed run; and the trapezoid generator and
the deck options. The measurements are `itrim/speed.py` (tests/test_speed.py).

1. `toggle` (benches/toggle.tcl, cell `itrim_dff`): `itrim_dff` with QN to D and Q to DN;
   its QE QEN clock a second `itrim_dff`. The clock is one differential trapezoid at every
   frequency: high at the DFF's own QE high at the corner (a first run), 300 mV swing, a
   20 to 80 % edge of 3 ps (0.3 of the 10 ps period at 100 GHz, the list's top; the
   generator refuses an edge over 0.3 of its period). Frequencies: 1, 2, 5, 10, 20, 30,
   40, 50, 60, 70, 80, 90, 100 GHz in turn until one does not divide, then four bisections.
   A run is 8 settling and 16 counted periods; a frequency divides when the clock crosses
   upward 16 times in the window, Q - QN exactly 8 times, and the swing of Q and of QN
   reaches half the DC swing. `fmax_ghz` is the highest frequency at and below which every
   tried one divides. `slow_edge_ps`: at 1 GHz, edges of 3, 10, 20, 50, 100, 200, 300 ps
   in turn; the slowest at and below which every edge divides.
2. `dff` (benches/speed.tcl itrim_dff, cells `itrim_dff` and `itrim_latch`) and `latch`
   (benches/speed.tcl itrim_latch): the cell under test with a fanout-of-four load, Q QN
   on the data pairs of four `itrim_latch` (clocked as the masters of following
   flip-flops), QE QEN on the clock pairs of four. Clock 5 GHz (200 ps), L2 levels as
   above; D DN at L1, changing in the middle of clock low; every edge 14 ps (20 to 80 %),
   about the edge that QE QEN make into that load (`qe_edge_ps`, below). 4 settling and 8
   measured periods. `clk_q_ps` is the worst of Q rising, Q falling, QE rising and QE
   falling, each from the CK - CKN crossing to the output pair's crossing. `swing_mv`:
   Q sampled 20 ps before each rising clock crossing, the least high less the greatest
   low. `tail_ma`: the mean collector current of each tail source (the greater of the
   DFF's two). `supply_ma`: the cell's own supply source. The latch bench adds a second
   copy held transparent for `d_q_ps` (from each D - DN crossing).

## 2. Figures
Extracted netlists; signoff run (`toggle`, `dff`) and sim runs (`latch`).

| bench | figure | tt | ss | specification |
|---|---|---|---|---|
| toggle | `fmax_ghz` | 91.25 | 65 | at least 40 (`toggle`); at least 80 at tt (`toggle_stretch`): met |
| toggle | `slow_edge_ps` | 50 | 50 | none yet (a datasheet line, next step) |
| dff | `clk_q_ps` | 11.326 | 14.649 | at most 15 (`dff_clk_q`); at most 8 at tt (`dff_clk_q_stretch`): missed |
| dff | Q rising / falling (ps) | 8.320 / 8.315 | 10.453 / 10.314 | |
| dff | QE rising / falling (ps) | 11.168 / 11.326 | 14.649 / 14.646 | |
| dff | `swing_mv` | 279.8 | 280.6 | 250 to 450 (`dff_swing`) |
| dff | `tail_ma` | 2.865 | 2.792 | |
| dff | `supply_ma` | 8.404 | 7.747 | |
| dff | `qe_edge_ps` (comment line) | 13.1 | 16.9 | |
| latch | `clk_q_ps` | 11.234 | 14.539 | |
| latch | `d_q_ps` | 10.419 | 13.404 | |
| latch | `swing_mv` | 279.3 | 278.2 | |
| latch | `tail_ma` | 2.865 | 2.791 | |
| latch | `supply_ma` | 5.545 | 4.972 | |

The signoff run's spec rows, worst corner as signoff prints it: `toggle` 65 GHz at ss
(at least 40), `dff_clk_q` 14.649 ps at ss (at most 15: a margin of 0.35 ps, 2.3 %),
`dff_swing` 279.788 mV at tt (250 to 450). The DFF's worst output is QE, whose follower drives the four
clock pairs; the latch is within 0.11 ps of it. At 1 GHz the divider miscounts with 100 ps
edges (24 output periods for 16 clock periods at both corners): its two latches are both
half open through a slow edge and it runs at its own rate (review E2).

## 3. Checks against hand calculations and second simulations
tests/test_speed_bench.py, at tt (check runs):

| figure | bench | other way | difference | test bound |
|---|---|---|---|---|
| `swing_mv` (dff) | 279.8 mV | `tail_ma` x RL: 2.865 mA x 99.8 ohm (rppd formula of the kit, 260 ohm/sq and 35e-6 ohm m a head) = 286.0 mV | -2.2 % | 5 % |
| `tail_ma` (dff) | 2.865 mA | (VBIAS - VBE) / RE: VBE 0.9565 V from one npn13G2's operating point at that current, RE 189.0 ohm: 2.876 mA | -0.4 % | 3 % |
| `clk_q_ps` (dff) | Q 8.320 / 8.315, QE 11.168 / 11.326 ps | tests/cases/dff_clkq.cir, PWL sources and ngspice's meas: Q 8.319 / 8.289, QE 11.167 / 11.298 ps | 0.03 ps at most | 0.3 ps |
| `fmax_ghz` | 91.25 GHz | plain transients written in the test, crossings counted by the test: 8 output periods for 16 at 91.25 GHz (swing 213 mV), 6 at 91.875 GHz (one bisection step above) | | divides at, not above |

## 4. Run time
CPU time a corner point (sim runs, user + system, on the 8-core machine): `toggle` 165 s
(tt) and 163 s (ss), 22 and 19 ngspice runs (the signoff run's logs); `dff` 46 s and 50 s; `latch` 83 s and
106 s (not part of `make test`).

## 5. What the benches changed in the cells
doc/review.md, "Found while writing the speed benches", has each finding. In short: the
cells as first sized gave 17.16 ps at ss, so the latch was resized (a 2.87 mA tail, RL
99.8 ohm, followers of about 1.3 mA); the faster flip-flop then lost data at its falling
clock edge with the logic check's 50 ps edges, so its master became `itrim_latch_m`, whose
hold-side clock device is Nx = 2 (and which has no followers); the supply straps of the
routed slice moved to a 30.24 um pitch for the larger current (doc/template.md, section 5).
