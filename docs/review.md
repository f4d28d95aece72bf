# Itrim review table

One row for each finding of the plan's design review (D1 to D10) and of the second review of
the plan (R1, R2). Each row names the test or run that covers it now, or the step of the
architecture's order of work (section 7) that will, and its state. "signoff run" means
`signoff run signoff/itrim.toml` as `make test` runs it; its report is
`build/signoff/itrim/report.json`.

| id | finding | covered by | state |
|---|---|---|---|
| D1 | A device that spans two levels exceeds BVCEO (1.4 V). | The one-level rule in every cell; the `headroom` bench (benches/headroom.tcl) on the extracted netlist, spec rows `vce_max` and `veb_reverse` at tt and ss, and the stretch row `vce_max_stress` at 3.63 V, -40 C and 125 C. | Met for `itrim_latch` (signoff run: see docs/template.md, headroom table). The other cells come with steps 2 to 6, each added to the bench. |
| D2 | The reset pair has no level to steer with. | The reset-level study of step 5; the first numbers are R1's study below. | Open: `itrim_dffr` is not drawn (`unbuilt:cells:itrim_dffr`). The rule it must keep is in docs/template.md, section "Reset level". |
| D3 | Equation 5.1 as printed gives the wrong thermometer code. | `tests/test_decoder.py`: the corrected form over all 16 codes; the printed form is wrong for each of the 15 outputs. docs/demo.md says which form is built. | Met for the decoder model. The demonstrator's netlist (step 7) is written from `itrim/decoder.py`'s equation. |
| D4 | The routed check needs an instance of `itrim_latch`; per-row VBIAS nets break LVS. | Step 7: the divide-by-two trigger of two `itrim_latch`, one VBIAS net joined by a strap. | Open (`itrim:routed:*`, `unbuilt:demo`). |
| D5 | Locked faults name spec rows that the plan never creates. | Step 2: `make datasheet-rows` writes `<short>_<figure>_<corner>` rows with `corners`. | Open (`itrim:faults:clk_q_half`, `itrim:faults:term_half_length`, `unbuilt:datasheets`). |
| D6 | A patch cannot change a read-only device. | `devices/make_devices.py` builds every variant; a device change is a change of the `use` line. The planted fault `emitter_nx` (tests/faults/emitter_nx.patch) swaps XQ7 of `itrim_latch` to `npn13G2_nx2`. | Met for `emitter_nx`: the signoff run's faults check reports it caught by lvs. The Nx = 2 device is 1.85 um wider and touches its neighbours' wiring, so LVS sees merged nets as well as the other size; a variant swap with no overlap was not tried. `term_half_length` and `bias_tail_contact` come with step 3. |
| D7 | The logic check cannot judge CML without levels. | signoff/itrim.toml: `legal`, `levels` for every pin, `bias` and a `fixture` for VBIAS (1.5 V). | Met for `itrim_latch`: the signoff run's logic check passes at tt and ss. |
| D8 | The run-time budget did not hold on 2 cores. | `make test` timed on 2 cores (`taskset -c 0,1`, signoff `-j 2`); the figure is in the closing note of each issue. | Watched at each issue. |
| D9 | The VBIAS track's drop was not budgeted. | docs/template.md, "Rail current and drop": 2.1 um Metal3 track, bias cell every 250 um or less; VBIAS drop plus VEE drop 1.7 mV by hand calculation. | Met by calculation; to be measured on the demonstrator (step 8). |
| D10 | A skew target of 2 ps judged without wire resistance. | Step 8: the skew netlist carries wire resistance; matched clock pairs (step 7). | Open (`demo:spec:*`). |
| R1 | Released reset still takes most of the tail current at every clock crossing (R from `itrim_sync2` at L2 with a 0.3 V swing, clock L2 lowered 0.2 V). | `benches/reset_share.tcl` (tt and ss): three npn13G2 on one tail, DC sweep of the clock through its crossing. | The case holds: the released R device takes 62.3 % of the tail at the crossing at tt and 54.6 % at ss (the exponential law alone gives 77.8 %, the case's 78 %). With R low 4.6 VT below the crossing the share is 1.1 % (tt) and 1.2 % (ss). Rule in docs/template.md, "Reset level"; open until `itrim_dffr` is drawn. |
| R2 | The decoder can pass with zero errors after only codes 0 and 15. | `itrim/decoder.py` (`bench_sequence`, `check_sequence`, `decode_errors`); `tests/test_decoder.py` keeps the case: C[1] and C[3] swapped give 0 errors on 0, 15, 0 and errors on the bench sequence. docs/demo.md states the bench's requirements. | Met for the sequence and the error count; the skew bench that uses them is step 8 (`demo:spec:*`). |

## Found while sizing `itrim_latch`
- A master-slave divider of two latches, clocked by a 300 mV sine through bench followers,
  miscounted at low clock rates (below 4 GHz at tt, 5 GHz at ss) and divided with 10 ps
  trapezoid edges at the same rates. Seen in the schematic-level sizing runs of 2026-12-19,
  which are not in the repository. For `itrim_dff` and `itrim_buf` (steps 2 and 6): the
  `toggle` bench sweeps the clock rate from low to high, and the clock buffers' edge rate is
  specified.
