# Itrim review table

One row for each finding of the plan's design review (D1 to D10), of its second round (E1 to
E5), of the second review of the plan (R1, R2), and of the issues' own work. Each row names the test or run that covers it now, or the step of the
architecture's order of work (section 7) that will, and its state. "signoff run" means
`signoff run signoff/itrim.toml` as `make test` runs it; its report is
`build/signoff/itrim/report.json`.

| id | finding | covered by | state |
|---|---|---|---|
| D1 | A device that spans two levels exceeds BVCEO (1.4 V). | The one-level rule in every cell; the `headroom` bench (benches/headroom.tcl) on the extracted netlist, spec rows `vce_max` and `veb_reverse` at tt and ss, and the stretch row `vce_max_stress` at 3.63 V, -40 C and 125 C. | Met for `itrim_latch` and `itrim_dff` (signoff run: see doc/template.md, headroom table). The bench judges every cell of the configuration's bench list with no cell named in it; the other cells come with steps 5, 7 and 8. |
| D2 | The reset pair has no level to steer with. | The reset-level study of step 7; the first numbers are R1's study below. | Open: `itrim_dffr` is not drawn (`unbuilt:cells:itrim_dffr`). The rule it must keep is in doc/template.md, section "Reset level". |
| D3 | Equation 5.1 as printed gives the wrong thermometer code. | `tests/test_decoder.py`: the corrected form over all 16 codes; the printed form is wrong for each of the 15 outputs. doc/demo.md says which form is built. | Met for the decoder model. The demonstrator's netlist (steps 3 and 9) is written from `itrim/decoder.py`'s equation. |
| D4 | The routed check needs an instance of `itrim_latch`; per-row VBIAS nets break LVS. | Step 3: the routed slice (`make demo`, doc/demo.md): the divide-by-two trigger of two `itrim_latch` beside four `itrim_dff`; one VBIAS net, the rows' tracks joined by a Metal4 strap. | Met: the signoff run's routed check passes (both row cells used as drawn, DRC clean, LVS 124 devices matched). The rest of the demonstrator is open (`unbuilt:demo:*`, `demo:*`). |
| D5 | Locked faults name spec rows that the plan never creates. | Step 4: `make datasheet-rows` writes `<short>_<figure>_<corner>` rows with `corners`. | Open (`itrim:faults:clk_q_half`, `itrim:faults:term_half_length`, `unbuilt:datasheets`). |
| D6 | A patch cannot change a read-only device. | `devices/make_devices.py` builds every variant; a device change is a change of the `use` line. The planted fault `emitter_nx` (tests/faults/emitter_nx.patch) swaps XQ7 of `itrim_latch` to `npn13G2_nx2`. | Met for `emitter_nx`: the signoff run's faults check reports it caught by lvs. The Nx = 2 device is 1.85 um wider and touches its neighbours' wiring, so LVS sees merged nets as well as the other size; a variant swap with no overlap was not tried. `dff_d_swap` (tests/faults/dff_d_swap.patch) is caught by logic in the signoff run. `term_half_length` and `bias_tail_contact` come with step 5. |
| D7 | The logic check cannot judge CML without levels. | signoff/itrim.toml: `legal`, `levels` for every pin, `bias` and a `fixture` for VBIAS (1.5 V). | Met for `itrim_latch` and `itrim_dff`: the signoff run's logic check passes at tt and ss (17 of 17 items). The check's 50 ps input edges found the race of S2 below. |
| D8 | The run-time budget did not hold on 2 cores. | `make test` timed on 2 cores (`taskset -c 0,1`, signoff `-j 2`); the figure is in the closing note of each issue. | Watched at each issue. |
| D9 | The VBIAS track's drop was not budgeted. | doc/template.md, "Rail current and drop": 2.1 um Metal3 track, bias cell every 250 um or less; VBIAS drop plus VEE drop 1.7 mV, calculated there. | Met by calculation; to be measured on the demonstrator (step 9). |
| D10 | A skew target of 2 ps judged without wire resistance. | Step 10: the skew netlist carries wire resistance; matched clock pairs (steps 3 and 9). | Open (`demo:spec:*`). The slice's clock pair is drawn as a matched pair by demo/route.tcl: CK and CKN 1.60 um apart in 304 um (doc/demo.md, pair table). |
| R1 | Released reset still takes most of the tail current at every clock crossing (R from `itrim_sync2` at L2 with a 0.3 V swing, clock L2 lowered 0.2 V). | `benches/reset_share.tcl` (tt and ss): three npn13G2 on one tail, DC sweep of the clock through its crossing. | The case holds: the released R device takes 62.3 % of the tail at the crossing at tt and 54.6 % at ss (the exponential law alone gives 77.8 %, the case's 78 %). With R low 4.6 VT below the crossing the share is 1.1 % (tt) and 1.2 % (ss). Rule in doc/template.md, "Reset level"; open until `itrim_dffr` is drawn. |
| R2 | The decoder can pass with zero errors after only codes 0 and 15. | `itrim/decoder.py` (`bench_sequence`, `check_sequence`, `decode_errors`); `tests/test_decoder.py` keeps the case: C[1] and C[3] swapped give 0 errors on 0, 15, 0 and errors on the bench sequence. doc/demo.md states the bench's requirements. | Met for the sequence and the error count; the skew bench that uses them is step 10 (`demo:spec:*`). |
| E1 | A termination on the slice's clock input pulls an L2 net to VCC. | Step 3 placed no termination: `itrim_term` is not drawn. When it is (step 5), it goes on an L1 pair of the slice (a retiming DFF's D DN from block pins), and moves to the clock input with the `itrim_buf` tree (step 8). | Open (`unbuilt:cells:itrim_term`, `unbuilt:demo:clock_tree`). |
| E2 | A sine or slow clock caps `fmax_ghz` far below 40 GHz. | Step 4: the `toggle` bench (benches/toggle.tcl), one trapezoid at every rate with a fixed 3 ps edge, 0.3 of the shortest period tried; the generator refuses an edge that does not fit (tests/test_speed.py); `slow_edge_ps`, the slowest edge that still divides at 1 GHz. | Met: `fmax_ghz` 91.25 GHz at tt and 65 GHz at ss (signoff run; spec row `toggle`, stretch `toggle_stretch` met); `slow_edge_ps` 50 ps at both (100 ps miscounts). doc/speed.md. The datasheet line is the next step's (`unbuilt:datasheets`). |
| E3 | The half-length rppd variant opens the termination instead of halving it. | Step 5: `devices/` draws the half-length variant with its contact bars where the full one has them; a test shows the patched cell passes LVS and prints `swing_mv`. | Open (`itrim:faults:term_half_length`, `unbuilt:cells:itrim_term`). |
| E4 | The headroom bench's form does not fit the CI budget once cells multiply. | benches/headroom.tcl: the DC states are operating points, held in their stored state (see "Found while building `itrim_dff`" below), and one transient of 2 ns holds the state sequence and 20 periods of a 40 GHz clock. tests/test_headroom_bench.py compares a state's operating point with the same state held 20 ns. | Met for step 2: `signoff sim signoff/itrim.toml headroom --corner tt` (three corner points) took 566 s of CPU for `itrim_latch` alone before (189 s a point) and 190 s for `itrim_latch` and `itrim_dff` after (63 s a point). The comparison: state 2, highest VCE 1.1774 V as an operating point and 1.1776 V after a 20 ns hold (bench run at tt on the extracted latch). |
| E5 | The DFF and the bias and termination issues were each several issues of work. | The issues as filed: the DFF cell (step 2), the routed slice (3), the speed benches (4), the datasheets and template check (4), the bias cell (5), the termination cell (5). | Met by the split. |

## Found while sizing `itrim_latch`
- A master-slave divider of two latches, clocked by a 300 mV sine through bench followers,
  miscounted at low clock rates (below 4 GHz at tt, 5 GHz at ss) and divided with 10 ps
  trapezoid edges at the same rates. Seen in the schematic-level sizing runs of 2026-12-19,
  which are not in the repository. For `itrim_dff` and `itrim_buf` (steps 4 and 8): the
  `toggle` bench sweeps the clock rate from low to high, and the clock buffers' edge rate is
  specified (review E2).

## Found while building `itrim_dff` (step 2)
- `make -j` failed: two Magic runs that load the same `.mag` (the latch's views, and the
  DFF's views, which load the latch too) met Magic's file lock; the second opened the cell
  read-only and stopped with "could not load". magic/common.tcl now turns locking off, as
  its scripts only read. Seen with `make -j4`; `make -j4 views` then built both cells.
- A DC sweep of the states, each point started from the one before, loses stored values:
  where one latch flips, ngspice falls back to gmin stepping, which forgets what every other
  latch stored. At tt (extracted netlists) the latch's slave copy came out in the wrong state
  in 5 of the 15 states, and the DFF under test in 4. Not used.
- `.nodeset` does not keep a stored value either: seeded with every net from the transient,
  the slave latch in hold came out in its other state (tt models, 3.63 V, 125 C, state 2).
  The bench therefore holds the storage nodes with `.ic` for the operating point and
  releases them in a 50 ps transient; `itrim/opstates.py` fails the bench where a node ends
  more than half the swing from the transient's sample. Covered by
  tests/test_headroom_bench.py (the states that the operating points reach, against models
  of a latch and a DFF, for both cells) and tests/test_opstates.py.
- `signoff` hands a `command` bench the netlists of the cells that its `cell` key names, and
  no others: with `cell = "itrim_dff"` the latch was not judged. The bench entry names every
  cell of the library; tests/test_config.py holds the two lists equal.
- The switching case now starts from the transient's own operating point and runs 20 periods
  (before: 80 periods after 120 ns of DC states). The latch's highest VCE at tt moved from
  1.2667 V to 1.2679 V (signoff runs before and after).

## Found while routing the slice (step 3)
- With every shape connected to a pin in the LEF pins, OpenROAD's routing of the slice
  took 8 min 16 s on one thread, in pin access whenever its log was read; with the pins
  cut to the labelled shapes (`lef write -pinonly`), pin access took 2.9 s. doc/template.md,
  section 4, item 3.
- `itrim_dff`'s slave clock stripes cannot be reached on Metal3: the DFF's own CK and CKN
  runs lie over them and the VBIAS track under them. The router reached them by Metal2
  jogs into the rail zone. The runs are now shapes of the CK and CKN pins
  (doc/template.md, section 4, item 4).
- OpenROAD's router routes each net alone: its clock trees for CK and CKN came out 19.4,
  20.3 and 92.8 um apart in length in three runs (two strap offsets, and the DFF's runs as
  pins). demo/route.tcl draws the clock pair itself (1.60 um apart).
- With Metal2 wires allowed, the router laid 86 um of Metal2 jogs over the cells, and seven
  of the eleven router-made pairs came out on different layers; with wires on Metal3 to
  Metal5 and Via2 onto the pin stripes, every pair shares its layers (doc/demo.md).
- Pairs whose P and N stripes stand at different heights in the cell (QE QEN, Q QN) come
  out 2.9 to 5.7 um apart however they are routed. A later cell that wants a matched
  output pair keeps its two stripes at one height.
- OpenROAD's initialize_floorplan snaps the core's corner to a whole row height (26.46 um)
  from the die's origin; place.tcl makes the rows itself to keep a 10.08 um margin.

## Found while writing the speed benches (step 4)
| id | finding | covered by | state |
|---|---|---|---|
| S1 | The cells as first sized (tail 2.0 mA, RL 153 ohm, followers 1.0 mA) gave `itrim_dff` a clock-to-Q of 17.16 ps at ss against 15 ps (the QE output with its fanout-of-four clock load; 13.18 ps at tt). The schematic netlist gave 13.05 ps at ss: the extracted wiring adds about 4 ps, spread over Q and QN (1.6 ps), the inner nodes, QE and CK. | Sizing runs on the extracted netlist with its resistors changed (outside the repository): a 2.86 mA tail, RL 100 ohm and 1.3 mA followers gave 14.58 ps. Drawn so (RL rppd 4.5 x 1.46 um, RE 2.8 x 1.77 um, RF 1.5 x 9.66 um), with the wire classes of doc/template.md, section 4, item 5, for the 3.19 mA tail at 3.63 V, 125 C. | Met: 14.649 ps at ss, 11.326 ps at tt (signoff run). The margin is thin: 0.35 ps. The drawn wire classes cost 0.37 ps over the sizing run's 14.21 ps (resistors changed in the first layout's netlist), the wider RL of S5 0.07 ps. The stretch row of 8 ps at tt is missed. |
| S2 | The faster flip-flop lost data at its falling clock edge under the logic check's ramps (83 ps full, 50 ps from 20 to 80 %): the master opened while the slave was still partly open, and the new D reached Q (2 of 48 steps wrong at tt, 3 at ss). A sweep of tail current (2.4 to 2.6 mA) and swing (290 to 330 mV) on the extracted netlist found no sizing that met 15 ps and stored correctly with 57 ps edges at both corners. | The master is `itrim_latch_m`: the latch's core with its hold-side clock device XQ6 at Nx = 2, so it opens only once CK is VT ln 2 (18 mV at 25 C) below CKN and the slave has closed; the slave is unchanged, so clock-to-Q is too (14.58 ps in the sizing run either way). It has no followers (they loaded nothing): the DFF draws 8.40 mA at tt, not 11.0. The logic check's vector sequence rerun with slower ramps (its deck, edges rewritten): correct up to 57 ps at ss and 65 ps at tt (60 ps fails at ss); the cells as first sized were correct up to 65 ps at both. Nx = 4 was correct up to 80 ps but put the master's tail at 1.4199 V at 3.63 V, 125 C, over the bar; Nx = 3 up to 57 ps, its tail at 1.3995 V. | Met: logic 17 of 17 (signoff run); `vce_max_stress` met, the master's tail at 1.3709 V (doc/template.md, section 6). The DFF tolerates slower clock edges less well than before (57 ps against 65 ps at ss); the datasheet of the next step states the clock edge it is specified for. |
| S3 | With the kit's npn13G2 self-heating (selft = 1), ngspice stopped transients of the divider with "Timestep too small" after "The temperature limiting function received NaN" (5 of 5 decks at 1 GHz with 3 to 200 ps edges, default reltol 1e-3); with selft = 0 in a copy of the model card all five ran (a diagnosis only; the benches keep the kit's models). The kit's issue tracker reports the same symptom (IHP-Open-PDK issue 674). | `.option reltol=1e-5` in every speed deck (benches/lib.tcl, `options`): all five ran. | Met for the runs of the signoff run. Not proven for other decks: a new convergence stop fails the bench. |
| S4 | A transient whose stop time falls on a corner of a PULSE source (a whole number of clock periods) stopped with "Timestep too small" at that very time (toggle at 61.25 GHz, ss), whatever the options (ten sets tried). | benches/toggle.tcl and speed.tcl stop half an edge after the measured window. | Met (signoff run). |
| S5 | signoff's lef check compares Magic's ANTENNAGATEAREA of Q and QN (11.1436 um2, two npn13G2 bases) with an area it counts on the net: the RL body (3.78 um2 with RL 3.5 x 1.08 um). It failed at that ratio and passed with the first RL (3 x 1.5 um, 4.5 um2). Neither an rppd body nor an HBT base is a gate oxide. | RL is drawn 4.5 x 1.46 um (6.57 um2), the same resistance; its current density falls to 0.71 mA/um. | The lef check passes (signoff run). The check's counting is signoff's; no own check stands in. |
| S6 | The headroom bench's state check compared every node that the figures read, so the master's data-pair emitter node, floating while the master holds, failed it at 3.63 V, -40 C (op 3.0106 V against 2.8459 V in the unsettled transient) with no state lost. | itrim/opstates.py `check --hold`: only the storage nodes (the cross-coupled pairs' collectors) decide; tests/test_opstates.py has the case. | Met: the stretch row is measured at all four points (signoff run). |
| S7 | A singular matrix appears in ngspice's dynamic gmin stepping on nodes that only the models' thermal branches hold (an rppd's dt, an npn13G2's substrate node); true gmin stepping then completes. The headroom bench stopped on it at ss. | benches/lib.tcl `spice_failure`, used by every bench: a singular matrix fails a run unless gmin stepping completes after it; tests/test_speed.py has both orders. | Met (signoff run). |
| S8 | The latch's current (6.24 mA at 3.63 V, 125 C) puts 3.24 mA in a rail beside straps 40.32 um apart, over 3.0 mA. | demo/route.tcl: straps every 30.24 um (2.43 mA, 81 %; doc/template.md, section 5). | Met by calculation; the routed check passes. |
| S9 | RE 0.2 um from the cell's edge put its pSD, EXTBlock and SalBlock too close to a neighbour's in abutment (pSD.b, EXTB.b, then Sal.b at 0.36 um). | RE 0.44 um from the edge. | Met: abutment passes (signoff run). |

