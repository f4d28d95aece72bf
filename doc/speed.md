# Speed of `itrim_latch` and `itrim_dff`

We measure the divider's highest toggle rate, and the clock-to-Q, swing and tail current of
the latch and the DFF, at tt and ss on the netlists of `signoff extract` (architecture,
section 3.6, requirement 2, and design review E2). These figures go into the datasheets of
the next step.

The figures come from these runs:

| run | what was run |
|---|---|
| signoff run | `signoff run signoff/itrim.toml` of 2026-12-20 (issue 8), benches `toggle` and `dff`. Each bench prints its figures into `build/signoff/itrim/spec/<bench>/<corner>/command.log`. |
| sim runs | `signoff sim signoff/itrim.toml <bench> --corner <tt\|ss>` of the same day, for the `latch` bench and for the CPU times of section 4. No spec row reads the `latch` bench, so `signoff run` leaves it out. |
| check runs | The comparisons of tests/test_speed_bench.py, run with its functions on the same extracted netlists (2026-12-20). The test file asserts them in every `make test`. |
| race repair run | `signoff sim signoff/itrim.toml dff toggle race headroom meta` of 2026-12-21, on `itrim_dff` with its Nx = 2 hold pairs (section 5). Every figure of `itrim_dff` in sections 2, 5, 6 and 7 comes from it. |

## 1. Benches
The three benches are `[[bench]]` commands of signoff/itrim.toml, written in Tcl under
`benches/`. Each run uses one ngspice thread, with fixed counts and no time limit.
`benches/lib.tcl` holds what they share with each other and with the headroom bench:
- S, the bias cell's instance, the environment and the netlist reader,
- the ngspice runner and the rule for a failed run,
- the trapezoid generator and the deck options.

The measurements are in `itrim/speed.py` (tests/test_speed.py).

1. `toggle` (benches/toggle.tcl, cell `itrim_dff`). An `itrim_dff` with QN to D and Q to DN
   divides the clock by two, and its QE QEN clock a second `itrim_dff`.
   - The clock is one differential trapezoid at every frequency. Its high level is the
     DFF's own QE high at the corner (taken from a first run), its swing is 300 mV and its
     20 to 80 % edge is 3 ps. That edge is 0.3 of the 10 ps period at 100 GHz, the top of
     the list, and the generator refuses an edge over 0.3 of its period.
   - The frequencies 1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90 and 100 GHz are tried in
     turn until one does not divide, followed by four bisections.
   - A run is 8 settling and 16 counted periods. A frequency divides when the clock crosses
     upward 16 times in the window, Q - QN exactly 8 times, and the swing of Q and of QN
     reaches half the DC swing.
   - `fmax_ghz` is the highest frequency at and below which every tried frequency divides.
   - `slow_edge_ps` is found at 1 GHz with edges of 3, 10, 20, 50, 100, 200 and 300 ps in
     turn. It is the slowest edge at and below which every edge divides.
2. `dff` (benches/speed.tcl itrim_dff, cells `itrim_dff` and `itrim_latch`) and `latch`
   (benches/speed.tcl itrim_latch). The cell under test drives a fanout-of-four load. Q QN
   go to the data pairs of four `itrim_latch` (clocked as the masters of following
   flip-flops), and QE QEN to the clock pairs of four more.
   - The clock is 5 GHz (200 ps) at the L2 levels given above. D DN are at L1 and change in
     the middle of clock low. Every edge is 14 ps (20 to 80 %), about the edge that QE QEN
     make into that load (`qe_edge_ps`, below).
   - A run is 4 settling and 8 measured periods.
   - `clk_q_ps` is the worst of Q rising, Q falling, QE rising and QE falling, each from
     the CK - CKN crossing to the output pair's crossing.
   - `swing_mv` is taken from Q sampled 20 ps before each rising clock crossing, as the
     least high less the greatest low.
   - `tail_ma` is the mean collector current of each tail source (the greater of the DFF's
     two). `supply_ma` is the current of the cell's own supply source.
   - The latch bench adds a second copy, held transparent, for `d_q_ps` (from each D - DN
     crossing).

## 2. Figures
The figures of each bench at tt and ss, with their tolerances and runs, are the datasheets'
(doc/datasheet/itrim_latch.md and doc/datasheet/itrim_dff.md), and every `make test` checks
them against a fresh simulation. One more figure is only printed as a comment line of the
`dff` bench: `qe_edge_ps`, the 20 to 80 % edge of QE - QEN into its fanout-of-four clock load,
12.68 ps at tt and 17.57 ps at ss (race repair run). The benches' 14 ps clock edge was chosen
from the first cells' 13.1 and 16.9 ps.

In the race repair run the spec rows, at the worst corner, are:
- `toggle` 51.875 GHz at ss (at least 40),
- `dff_clk_q` 14.648 ps at ss (at most 15, a margin of 0.35 ps or 2.3 %),
- `dff_swing` 281.818 mV at ss (250 to 450).

The DFF's worst output is QE, whose follower drives the four clock pairs. The latch is
within 0.11 ps of it.

Slow clock edges make the divider miscount. At 1 GHz it gives 24 output periods for 16
clock periods with 200 ps edges, at both corners, because its two latches are both half open
through a slow edge and it runs at its own rate (design review E2). The same was seen while
sizing `itrim_latch` (design review L1). A master-slave divider of two latches, clocked by a
300 mV sine through bench followers, miscounted at low clock rates (below 4 GHz at tt and
5 GHz at ss), and it divided at the same rates with 10 ps trapezoid edges. Those were the
schematic-level sizing runs of 2026-12-19, which are not in the repository. This is why the
`toggle` bench sweeps the clock rate from low to high with a fixed trapezoid edge. For the
same reason the edge rate of the clock buffers (`itrim_buf`, step 8) is specified.

## 3. Checks against hand calculations and second simulations
tests/test_speed_bench.py, at tt (check runs):

| figure | bench | other way | difference | test bound |
|---|---|---|---|---|
| `swing_mv` (dff) | 294.43 mV | `tail_ma` x RL: 3.0123 mA x 99.8 ohm (rppd formula of the kit, 260 ohm/sq and 35e-6 ohm m a head) = 300.6 mV | -2.1 % | 5 % |
| `tail_ma` (dff) | 3.0123 mA | (VBIAS - VBE) / RE, with VBIAS 1.5335 V (the bias cell's, mean over the counted periods), VBE 0.9615 V from one npn13G2's operating point at that current and RE 189.0 ohm: 3.0264 mA | -0.5 % | 3 % |
| `clk_q_ps` (dff) | Q 9.467 / 9.499, QE 11.410 / 11.381 ps | tests/cases/dff_clkq.cir, PWL sources and ngspice's meas: Q 9.466 / 9.471, QE 11.410 / 11.356 ps | 0.03 ps at most | 0.3 ps |
| `fmax_ghz` | 72.5 GHz | plain transients written in the test, crossings counted by the test: exactly 8 output periods for 16 at the bench's rate, and not one bisection step above | | divides at, not above |

The bench figures are those of the race repair run (extracted netlists, bias cell in place).
The second deck was run with the test's header on the same netlists (2026-12-21).

## 4. Run time
CPU time a corner point (sim runs, user + system, on the 8-core machine):

| bench | tt | ss | ngspice runs (tt / ss, signoff run's logs) |
|---|---|---|---|
| `toggle` | 165 s | 163 s | 22 / 19 |
| `dff` | 46 s | 50 s | |
| `latch` (not part of `make test`) | 83 s | 106 s | |

## 5. What the benches changed in the cells
The cells as first sized (tail 2.0 mA, RL 153 ohm, followers 1.0 mA) missed the DFF's
clock-to-Q at ss. The main changes that the benches made to the cells are:
- the latch was resized to a 2.87 mA tail, RL 99.8 ohm and followers of about 1.3 mA,
- the DFF's latches became `itrim_latch_m` and `itrim_latch_s`, both with their hold pair at
  Nx = 2. The master's hold-side clock device is Nx = 2 and it has no followers, and the
  slave's followers are Nx = 2 with 1.5 times the current,
- the supply straps of the routed slice moved to a 30.24 um pitch for the larger current
  (doc/template.md, section 5, item 1, design review S8).

RL's antenna area (S5) and RE's clearance in abutment (S9) concern the template, and the
headroom bench's state check (S6) concerns that bench. They are given in doc/template.md,
sections 3, 2 and 8. The simulator stops at the end of this section changed the benches
only.

### Resizing the latch (design review S1)
- As first sized, `itrim_dff` had a clock-to-Q of 17.16 ps at ss against 15 ps, on the QE
  output with its fanout-of-four clock load (13.18 ps at tt).
- The schematic netlist gave 13.05 ps at ss. The extracted wiring adds about 4 ps, spread
  over Q and QN (1.6 ps), the inner nodes, QE and CK.
- Sizing runs on the extracted netlist with its resistors changed (outside the repository)
  gave 14.58 ps with a 2.86 mA tail, RL 100 ohm and 1.3 mA followers.
- The latch is drawn so (RL rppd 4.5 x 1.46 um, RE 2.8 x 1.77 um, RF 1.5 x 9.66 um), with
  the wire classes of doc/template.md, section 4, item 5, sized for the 3.19 mA tail at
  3.63 V, 125 C.

The signoff run gives 14.649 ps at ss and 11.326 ps at tt. The margin is thin (0.35 ps).
Against the sizing run's 14.21 ps (resistors changed in the first layout's netlist), the
drawn wire classes cost 0.37 ps and the wider RL of S5 0.07 ps. The stretch row of 8 ps at
tt is missed.

### The flip-flop's latches (design review S2, S10)
The master is `itrim_latch_m`, the latch's core with its hold-side clock device XQ6 at
Nx = 2. It opens only once CK is VT ln 2 (18 mV at 25 C) below CKN, after the slave has
closed, which the logic check's ramps (50 ps from 20 to 80 %) need (S2). It has no followers,
because they would load nothing.

Both latches have their hold pair XQ3 XQ4 at Nx = 2. An Nx = 1 hold pair carries the whole
tail, 2.7 mA at ss, in high injection: its VBE there is about 0.94 V against 0.79 V at 1 mA,
and the kit's 10 % area mismatch of each npn13G2 then moves the latch's balance by tens of
mV. With Nx = 1 pairs 3 of the 10 mismatch samples of the `race` bench (section 7) lose a
value at ss, and with Nx = 2 pairs every sample keeps every value at tt and ss.

The larger hold pair loads the slave's Q and QN, which cost about 0.9 ps of clock-to-Q at ss.
The slave `itrim_latch_s` therefore has Nx = 2 followers with 1.5 times the latch's current
(RF 1.15 kohm), which keeps QE at the latch's level, and the clock-to-Q is 14.648 ps at ss and
11.41 ps at tt (race repair run of section 7). Its RL has the latch's resistance on a larger
body (doc/template.md, section 3, item 7). The DFF draws 10.0 mA at tt and is 86.40 um wide.
The divider's top rate is 72.5 GHz at tt and 51.875 GHz at ss, under the 80 GHz aim of the
stretch row `toggle_stretch` at tt.

### Simulator stops
- Self-heating NaN (design review S3). With the kit's npn13G2 self-heating (selft = 1),
  ngspice stopped transients of the divider with "Timestep too small" after "The
  temperature limiting function received NaN". This happened in 5 of 5 decks at 1 GHz with
  3 to 200 ps edges, at the default reltol of 1e-3. With selft = 0 in a copy of the model
  card all five ran, but that was a diagnosis only and the benches keep the kit's models.
  The kit's issue tracker reports the same symptom (IHP-Open-PDK issue 674). Every speed
  deck sets `.option reltol=1e-5` (benches/lib.tcl, `options`), with which all five ran.
  That holds for the runs of the signoff run but is not proven for other decks. A new
  convergence stop fails the bench.
- Stop time on a PULSE corner (design review S4). A transient whose stop time falls on a
  corner of a PULSE source (a whole number of clock periods) stopped with "Timestep too
  small" at that very time (toggle at 61.25 GHz, ss). No set of options helped (ten were
  tried). benches/toggle.tcl and speed.tcl stop half an edge after the measured window.
- Singular matrix in gmin stepping (design review S7). A singular matrix appears in
  ngspice's dynamic gmin stepping on nodes that only the models' thermal branches hold (an
  rppd's dt, an npn13G2's substrate node), and true gmin stepping then completes. The
  headroom bench stopped on it at ss. `spice_failure` in benches/lib.tcl, used by every
  bench, fails a run on a singular matrix only when gmin stepping does not complete after
  it. tests/test_speed.py has both orders.

## 6. Setup, hold and metastability
The `meta` bench (benches/meta.tcl, cells `itrim_dff` and `itrim_latch`) measures the
flip-flop with the fanout-of-four load of the `dff` bench, 14 ps clock and data edges and the
characteriser's levels. Its measurements are in `itrim/meta.py` (tests/test_meta.py). The
figures of the race repair run are in the datasheet of `itrim_dff`.

- Setup and hold are the characteriser's (doc/char.md, section Setup and hold): the same
  stimulus, the same judgement and the same bisection, shared through char/search.tcl and
  `itrim.char.judge` and `bisect`. The bench takes 10 bisection steps instead of 8, so each
  figure is known to 0.059 ps. It prints the greater of D rising and D falling.
- The balance offset of each data edge is found on the setup stimulus by 30 bisection steps
  between -20 and 40 ps, which leave a bracket of 5.6e-20 s. A run is judged by the side on
  which Q - QN ends, 300 ps after the clock edge, and an end under 150 mV fails the bench.
- The sweep puts the data edge 1e-12, 1e-13, 1e-14, 1e-15, 1e-16 and 1e-17 s before the
  balance (the new value is taken) and after it (the old value is kept). The delay of a run
  is taken from the CK - CKN crossing to the last time Q - QN passes half of its final
  value. Near the balance Q sits at its crossing, so the crossing itself does not tell when
  the flip-flop decides. On the late side at 1e-12 s, Q only dips and never comes within half
  its swing, and that point has no delay.
- `tau_ps` is fitted to delay = a - tau ln(offset) on each data edge and side. The window
  starts with the four deepest offsets, which must lie on a line, and grows towards larger
  offsets while the slope of every decade stays within 5 % of the fitted slope. The deep
  decades carry the latch's own regeneration, and the shallower ones still have the clock
  edge moving the master. The figure is the greatest of the four fits.
- `tau_growth_ps` comes from a second simulation. With CK held high and D at its crossing, a
  conductance holds the master's collectors 0.1 mV apart at the operating point and is gone
  from 1 ps on. ln |V(mq) - V(mqn)| is fitted between 1 and 10 mV, where it must stay within
  0.05 of a line, once with each sign, on a time step of at most 0.1 ps (design review M8).
  `tau_ratio` is `tau_ps` over the greater growth constant. Held at 1, the opaque data
  pair's leakage moved the latch's balance by about 0.1 mV at ss, and both signs grew the
  same way (design review M2).

| figure | tt | ss |
|---|---|---|
| `setup_ps` (D falling at both corners) | 6.25 ps | 9.5898 ps |
| `hold_ps` (D rising at both corners) | -1.1328 ps | 1.1523 ps |
| `tau_ps` (D rising late at tt, D falling late at ss) | 4.5171 ps | 7.8256 ps |
| `tau_growth_ps` (negative, positive) | 4.4313, 4.4318 ps | 7.7166, 7.7181 ps |
| `tau_ratio` | 1.0193 | 1.0139 |

The fits span 1e-14 to 1e-17 s at tt and 1e-13 to 1e-17 s at ss, and their slope is the
growth constant within 1.9 % (tt) and 1.4 % (ss). The `tau` row (at most 5 ps) is met at tt
and missed at ss, where it stays on the pending list (design review M1).

### Hand figure
The master regenerates as a differential pair with positive feedback, so one collector
obeys C dv/dt = (gm - 1/RL) v. tests/test_meta_hand.py builds the figure from the balanced
operating point of the growth run and compares it with the bench's growth constant:
- gm is the dIC/dVBE of one npn13G2 of the hold device's size (Nx = 2) at its own terminal
  voltages, from an AC run at 1 GHz, above the self-heating's corner, so the temperature stays
  that of the operating point. The emitter and base resistances cut it to about half of I/VT.
- RL is the collector's drop over the current that its load carries at balance.
- C is the extracted capacitance on the collector (the capacitor to the other collector
  counted twice), the junction and diffusion capacitances of the hold pair (base-collector
  twice) and those of the slave's transparent data pair.

| | tt | ss |
|---|---|---|
| gm (I/VT) | 27.66 mS (58.54 mS) | 20.44 mS (39.04 mS) |
| RL | 99.69 ohm | 108.55 ohm |
| gm - 1/RL | 17.63 mS | 11.23 mS |
| C: wiring, hold pair, slave pair | 20.04 + 32.13 + 13.34 = 65.50 fF | 20.04 + 34.74 + 13.49 = 68.27 fF |
| tau, hand figure | 3.72 ps | 6.08 ps |
| growth constant (race repair run) | 4.43 ps | 7.72 ps |

The hand figure is 16 % (tt) and 21 % (ss) short. It leaves out the Miller gain of the slave
pair's base-collector capacitance, the master's opaque data pair, the base-current
conductances and the loads behind the slave. At ss, 5 ps with 11.23 mS allows 56 fF a
collector, against the 68 fF that the master carries (design review F5). The figures are
those of tests/test_meta_hand.py on the race repair run's netlists (2026-12-21).

### Run time
The bench's runs start with every pair at its crossing, so they share one operating point,
which the bench solves once and gives every run as `.ic` (design review M4). The meta run
took 28 min 48 s of CPU (user + system) and 11 min 2 s of wall time for both corners on six
cores of the 8-core machine. Each corner alone, benches/meta.tcl run with signoff's header
and netlist on 2026-12-20, tt and ss side by side:

| | tt | ss |
|---|---|---|
| ngspice runs | 131 | 131 |
| CPU | 7 min 51 s | 19 min 3 s |
| wall, two runs at a time | 4 min 14 s | 10 min 8 s |

## 7. Storing at a slow clock edge
The `race` bench (benches/race.tcl, cells `itrim_dff`, `itrim_latch` and `itrim_bias`) checks
that the flip-flop keeps what it took at the slowest clock edge its views allow, over the
kit's mismatch (row `dff_race`, ten samples at tt and at ss). Its measurements are in
`itrim/race.py` (tests/test_race.py, tests/test_race_bench.py).

- CK CKN swing at the L2 levels, with both edges at the max_transition that the corner's
  Liberty gives CK and CKN (50 ps). D DN swing at the L1 levels with 14 ps edges. The events
  are 500 ps apart: D = 1, CK rises, D falls while CK is high, CK falls, CK rises, D rises while
  CK is high, CK falls, CK rises.
- Q QN drive the data pair of one `itrim_latch` clocked as a following master, QE QEN the
  clock pair of another, and VBIAS comes from one `itrim_bias`.
- Each held period runs from 200 ps after a rising clock crossing to the start of the next
  rising edge, or to the end of the run. Its value is the sign of Q - QN at its end, and
  `wrong_values` counts the periods whose value differs from D at their rising edge.
  `wrong_samples` is 1 where any does, and `held_margin_mv` is the least of Q - QN, signed by
  the value that must be held, over all periods.
- signoff gives each sample's run the kit's mismatch sections of the HBT, resistor and
  capacitor models with its own seed.

The bench's check against a second simulation (tests/test_race_bench.py, tt, no mismatch)
reruns the bench's deck with ngspice's own minimum and maximum of Q - QN over the same
periods, which agree with `held_margin_mv` within 1 mV, and a flip-flop whose master is
clocked as its slave counts both changes of D while CK is high as wrong.

| | tt | ss |
|---|---|---|
| samples storing correctly | 10 of 10 | 10 of 10 |
| least `held_margin_mv`, worst sample | 160.1 mV (sample 4) | 151.8 mV (sample 8) |

The figures are those of the race repair run.
