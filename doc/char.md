# Characterisation and the Liberty views

The Liberty files `lib/itrim_typ_3p30V_25C.lib` (tt, 3.3 V, 25 C) and
`lib/itrim_slow_2p97V_125C.lib` (ss, 2.97 V, 125 C) hold `itrim_latch`, `itrim_dff` and
`itrim_term`. They come from the project's characteriser, `char/char.tcl`, which writes and
runs the ngspice decks, and from `itrim/char.py` and `itrim/liberty.py`, which measure the
runs and write the files. Every run uses the netlists of `signoff extract`, the model header
that signoff gives the benches at that corner and the benches' deck options
(`benches/lib.tcl`), so signoff's own re-simulation sees the same circuit. Each cell is biased
by `itrim_bias` on its VBIAS pin, as on the chip.

`make char` rewrites `lib/` and the `specify` blocks of the cells' Verilog. `make test`
characterises every cell afresh into `build/lib/`, and signoff's rebuilt check compares the
two (design review F4).

## Levels and thresholds

A Liberty pin is single-ended, while every Itrim signal is a pair. The sign-off configuration
declares each pair legal (`(D ^ DN) & (CK ^ CKN)`), and its `levels` give each pin's drive and
output bounds. The Liberty carries the same CML levels in `input_voltage` groups (L1 from
vdd - 0.3 V to vdd, L2 from vdd - 1.2 V to vdd - 0.9 V) and `output_voltage` groups (the
logic check's bounds as vol and voh, the nominal swing as vomin and vomax). The thresholds
are 50 % for delays and 20 and 80 % for transitions.

- The characteriser drives each input pair with complementary straight ramps between the
  `levels` of that pin, as signoff does. Its transition is the 20 to 80 % time.
- A delay is taken from the crossing of the input pair to the crossing of the output pair
  (CK - CKN to Q - QN, for example). Q's rise and QN's fall are therefore one figure.
- A transition is taken on one pin, from 20 to 80 % of its own settled swing in that run,
  because that is the edge the next cell's input sees.

## Self-heating

The npn13G2 model heats each device, with a thermal time constant of several ns, so a
cell's delay depends on which devices carried the current in the nanoseconds before an edge.
A run that starts from an operating point with its pairs held keeps that state's
temperatures for the whole run.

- At tt, 14 ps and 25 fF, the DFF's CK to Q was 7.31 ps in runs started with CK held high
  and D low, and 8.01 ps in a run whose pairs started at their crossings
  (tests/test_char_hand.py, reference deck, 2026-12-21).
- At ss, the latch's CK to Q at 30 ps and 6 fF was 6.9 ps in a run started opaque and 3.0 ps
  in one started transparent.

A retiming cell toggles, and its devices carry the current about half the time. Every
characteriser run therefore starts from an operating point with every pair at its crossing,
and leaves it in 10 ps. A measured edge follows 300 ps in the state it leaves, so that
floating nodes settle. signoff re-simulates an arc after holding a state for 2 ns or more,
which is the held case above. The differences it reports are in the last section.

## Tables

| group | index 1 | index 2 | points |
|---|---|---|---|
| delay and transition | input transition 5, 14, 30, 50 ps | load on each output 6, 25, 80, 160, 320 fF | 20 |
| setup and hold | clock transition 5, 50 ps | data transition 5, 50 ps | 4 |
| energy | input transition 14 ps | load 25 fF | 1 |

The input transitions run from a sharp edge to 50 ps, and every clock and data pin has
`max_transition` 50 ps. With 50 ps clock edges every mismatch sample of the `race` bench
stores at tt and ss (row `dff_race`, design review S10), and the divider works with edges up
to 100 ps at both corners (`toggle.slow_edge_ps`). A
load of 6 fF is one CML data input, and 320 fF is eight clock inputs; every output carries
`max_capacitance` 320 fF. Each run loads all four outputs alike.

Arcs:
- `itrim_dff`: CK to Q, QN, QE and QEN (rising_edge), setup and hold of D against the rising
  CK.
- `itrim_latch`: CK to each output (rising_edge, the latch opening), D to each output
  (combinational, with CK high), setup and hold of D against the falling CK that closes it.

With a 50 ps clock edge the DFF's output pair can cross before the clock pair does, because
the slave's clock pair has steered most of its tail before the crossing. Such delays are
negative in the tables.

## Setup and hold

A run stores correctly when the output pair settles on the right side, crosses as often as
it should, and its crossing comes at most 1 ps later than in the search's reference run. The
reference run is the same run with the data edge 90 ps from the clock edge. The push-out is a
time, not a share of the delay, because a slow clock edge makes the delay itself near zero.

- Setup: the data edge comes the offset before the clock edge. For the DFF, the output must
  take the new value; for the latch, the output must follow the data edge before the latch
  closes.
- Hold: the data edge comes the offset after the clock edge and returns the data to the
  value it had before the clock edge. The DFF's output must take the sampled value; the
  latch's output must not cross and must keep half its swing.
- Each figure is found by 8 bisections between -20 and 40 ps, so it is known to 0.23 ps, and
  the least passing offset is written. A search whose runs do not bracket one boundary stops
  the characteriser.

The Verilog `specify` blocks hold `$setuphold` at 5 ps clock and data edges, because a hold
can be negative.

The `meta` bench runs the same search (char/search.tcl and `itrim.char`) on `itrim_dff` at
14 ps clock and data edges with the fanout-of-four load, for the datasheet's setup and hold
(doc/speed.md, section 6).

## Pins, leakage and energy

Input capacitance is charge over swing, as signoff's own capacitance deck takes it: the pin's
source current less its settled value at the end of the window, over 100 ps before the edge to
2 ns after it, divided by the swing. The Liberty gives the mean of the rising and falling
edges.

- D and DN are measured with CK held high, the state of signoff's deck. For the DFF that is
  the opaque master, whose data pair has no tail current.
- CK and CKN are measured with D held at 0 and at 1.
- VBIAS is stepped by 20 mV through a source in series with the bias cell's output.
- `itrim_term` has no arcs. Its P, N and VBIAS capacitances are the extracted netlist's
  capacitors on each net.

Leakage is the cell's static supply current times vdd, the greater of its two stored states.
The bias cell is not included.

A CML cell draws a constant current, so the energy of an edge is a residue of the static
energy in the window (design review F2). We take signoff's window, 100 ps before the edge
to 2 ns after it, split it at the edge and take off the settled supply current of each state
from its part. The loads need no term of their own, because a pair's falling side returns to
the tail what its rising side draws. The Liberty puts the cell's energy of an edge on Q
alone, since QN, QE and QEN switch in the same edge. The writer refuses an edge whose energy
exceeds 0.1 % of the static energy in its window.

Input capacitance at each corner (fF), and the other clock state's D for doc purposes. The
transparent figures of the DFF's D are the hand figures of its master transparent
(tests/test_char_hand.py), the extracted capacitors on D plus the base charge of the D device
between the two D levels, from ngspice operating points and a transient (design review F3).

| pin | `itrim_dff` tt | `itrim_dff` ss | `itrim_latch` tt | `itrim_latch` ss |
|---|---|---|---|---|
| D, CK held high (Liberty) | 6.168 | 6.839 | 10.709 | 12.38 |
| DN | 6.56 | 7.236 | 10.734 | 12.406 |
| CK | 41.618 | 44.381 | 10.464 | 11.714 |
| CKN | 32.736 | 35.577 | 10.494 | 11.804 |
| VBIAS | 22.216 | 28.193 | 9.02 | 13.616 |
| D, the other state (hand figure) | 10.705 (CK low) | 12.552 (CK low) | | |

With CK held high the DFF's master is opaque, so its D takes the small figure. The latch is
transparent in that state, so its D takes the large one. The hand figure of the DFF's D in
the opaque state is 6.274 fF at tt and 6.915 fF at ss, within 4 % of the Liberty.

Leakage is 32.88 mW (DFF) and 18.59 mW (latch) at tt, 25.29 and 14.14 mW at ss. signoff's
own figure includes the bias cell of its fixture and is 15 to 27 % higher, inside its factor
of 1.35.

## Against signoff's re-simulation

`signoff run` checks each table at one grid point and at any sharp bend, each setup and hold
at one grid point, and the capacitances and leakage, against fresh ngspice runs of the same
netlists. The run of 2026-12-21 on these files passed 124 of its 132 arc items; the `liberty`
check passed 36 of 36 and the logic check 35 of 35. The eight that fail stand in
`signoff/pending` as `tool:` rows, for two reasons that belong to how signoff measures.

- Delays. signoff times a pin at half its own settled swing. An emitter follower rises faster
  than it falls, so a rising pin reaches its midpoint before the pair crosses. The difference
  grows with the load. Of 48 delay and transition items, the largest difference that passed
  was 1.96 ps (latch CK to QEN rising at ss, 5 ps and 80 fF, against 2 ps allowed). The one
  that failed is the latch's D to QE rising at ss, 30 ps and 320 fF: 56.58 ps in the table,
  52.62 ps in signoff's run, and 51.6 ps in the characteriser's own run timed on QE alone.
- Capacitance. signoff takes the current settled at the end of its window off the whole
  window. An input pair's base current starts or stops at the edge, so the 100 ps before the
  edge lose that current. The characteriser takes each side at its own settled current. Its
  DFF D agrees with the hand figure of the opaque master, its latch D, transparent with
  CK high, with the hand figure of the same D pair transparent, and its DFF CKN at ss with
  the hand figure of the master's XQ5 and the slave's XQ6, 36.12 against 35.58 fF
  (tests/test_char_hand.py). The dff bench with its latch loads replaced by the latch's
  Liberty pin capacitances gives clock-to-Q within 10 % at tt.
  signoff reads the latch's D 27 to 67 % low, and at ss its CK as low as 0.033 fF.

Energy is not compared (`[models] differs` in signoff/itrim.toml). signoff's runs give
-1095 fJ (DFF, tt) and -1089 fJ (latch, tt) for an edge pair, from supplies that carry about
60 pJ of static energy in the window, which includes the bias cell of its fixture. The
characteriser gives 3.106 and -4.985 fJ. The characteriser's own bound holds every edge under
0.1 % of the static energy in its window; the largest share is 0.034 % (latch, ss).

## Verilog

`itrim/specify.py` writes the `specify` block of `cells/itrim_dff/itrim_dff.v` and
`cells/itrim_latch/itrim_latch.v` from the typical Liberty, at 14 ps and 25 fF for the
delays and at 5 ps clock and data edges for `$setuphold`. The block's first line names its
source. signoff's rebuilt check compares the committed files with fresh ones.

## Static timing of the routed slice

`make sta` times the routed slice (`demo/sta.tcl`) with OpenSTA inside OpenROAD, once with
each corner's Liberty, into `build/sta/report_tt.txt` and `build/sta/report_ss.txt`. It reads
the kit's technology LEF, Itrim's LEF and the routed DEF. RCX extracts the 22 routed signal
nets. The clock pair is special wiring, which RCX skips, so its RC tree is built from the
drawn shapes with the technology LEF's resistance and the platform's capacitance per um.

- CK is a 10 GHz clock with 14 ps edges, and CKN a second clock with the inverse waveform,
  because the trigger's master latch clocks on it. D0 to D3 change 50 ps after CK rises.
- Each QE output carries four `itrim_latch` CK pins and each QEN four CKN pins, the
  fanout-of-four load of the `dff` bench, taken from the Liberty.
- CKN and DN have no arcs and count only as load.
- A warning, a missing Liberty cell that drives a signal, a net without parasitics, an
  unconstrained output, a negative slack or a slew or capacitance limit stops the run.

| corner | worst path | arrival | slack | retiming outputs | worst hold |
|---|---|---|---|---|---|
| tt | CK to QE2 through `u_rt2` | 19.95 ps | 80.05 ps | 17.92 to 19.95 ps | 1.73 ps |
| ss | CK to QE2 through `u_rt2` | 23.84 ps | 76.16 ps | 21.73 to 23.84 ps | 1.17 ps |

Row 1's DFFs receive CK later than row 0's, because their branch hangs from the top of the
clock trunk, so the retiming outputs spread over 2 ps. The worst hold is the trigger's master
into its slave. Each QE output carries 41.86 fF at tt and 46.86 fF at ss. The clock
resistance is the high end of the kit's extraction rules at both corners. The bias cells
have no Liberty, so their VBIAS loads are left out.

Yosys reads the Liberty (signoff's liberty check), but it cannot map a single-ended register
onto `itrim_dff`. `dfflibmap` skips a flip-flop cell with inputs outside its `ff` group, and
DN, CKN and VBIAS each are such an input; `dfflegalize` then stops with "cannot be
legalized". A copy of the Liberty without the three maps (tests/test_yosys_map.py, design
review F1). Blocks of Itrim cells are written as structural netlists.

## Run time

CPU time of one cell at one corner (`make build-libs JOBS=3` on the 8-core machine beside
the race repair run's benches, 2026-12-21):

| cell | tt | ss | runs |
|---|---|---|---|
| `itrim_dff` | 249 s | 512 s | 168 |
| `itrim_latch` | 206 s | 309 s | 181 |

The 128 bisection runs of the 16 setup and hold searches are about two thirds of it. The two
cells take about 1280 s of CPU, about 11 minutes on 2 cores. The twelve planned cells hold
four sequential ones (DFF, latch, DFF with reset, synchroniser) at about 320 s a corner each,
and the gates, buffer and reset converter have tables but no searches (about 80 s a corner
each). We estimate that at about 3200 s of CPU, 27 minutes on 2 cores, on top of the rest of
`make test`. The searches must be cut (fewer constraint points or steps) before the reset
flip-flop and the synchroniser are added.
