=============
Design review
=============

Each row is one finding: the case that failed, how bad it is, what we changed (or why
nothing), and the test or run that covers it now. D, E and R rows come from the plan's
design review. L, B, P and S rows were found while sizing the latch, building the DFF,
routing the slice and writing the speed benches, C rows while restyling the repository, T
rows while writing the datasheets and the template check, V rows while designing the bias
cell (doc/bias.md) and W rows while building the termination. F rows come from the plan's
third review round, K rows were found while characterising the cells (doc/char.md) and M
rows while writing the metastability bench (doc/speed.md, section 6). "signoff run" is
``signoff run signoff/itrim.toml`` as ``make test`` runs it. Open rows name their line in
``signoff/pending``. The measured detail is in the documents named in the table.

Severity:

- **high**: a cell, the block or a check is wrong while sign-off stays clean (a device over
  breakdown, a wrong function, a check blind to a fault, a binding row missed).
- **medium**: a figure, a budget or a run cannot be trusted or fails, and the failure shows.
- **low**: flow, run time or convenience, with no figure at stake.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - A device spanning two levels sees VCE of 1.78 to 1.97 V when off, over the 1.4 V
       BVCEO.
     - high
     - One-level rule in every cell: bypass through a fixed-base device, rppd follower
       pull-downs, rppd above a short stack's tail (template.md, section 6).
     - ``headroom`` bench, rows ``vce_max`` and ``veb_reverse`` at tt and ss, stretch
       ``vce_max_stress`` (signoff run).
   * - D2
     - A reset pair under the clock pair saturates, beside it the tail splits 50/50, and
       one level lower the tail source keeps 0.30 V (tt) and 0.13 V (ss).
     - high
     - Clock L2 high lowered 0.2 V and R from a follower of VCC, 4.6 VT below the crossing
       (template.md, section 7).
     - ``benches/reset_share.tcl`` (``make study``). Open until ``itrim_dffr`` is drawn
       (``unbuilt:cells:itrim_dffr``).
   * - D3
     - Equation 5.1 as printed gives the wrong thermometer code on 15 of 15 outputs.
     - high
     - Q[i,j] = R[i] C[j] + R[i+1] is built (demo.md, decoder equation).
     - ``tests/test_decoder.py`` over all 16 codes.
   * - D4
     - ``itrim_latch`` has no instance in the routed block, and per-row VBIAS nets break
       LVS.
     - medium
     - Trigger divider of two ``itrim_latch``. Since issue 10 each row has its own VBIAS net
       and its own ``itrim_bias`` (V5), before that one net with the rows' tracks joined by a
       Metal4 strap.
     - Routed check, 170 devices matched (124 before the bias cells; signoff run).
   * - D5
     - The locked faults name datasheet rows that the plan never creates.
     - medium
     - Rows ``<short>_<figure>_<corner>`` with ``corners``, written by
       ``make datasheet-rows``.
     - Open (``itrim:faults:clk_q_half``, ``itrim:faults:term_half_length``,
       ``unbuilt:datasheets``).
   * - D6
     - A patch cannot change a readonly device, so a device fault never reaches the GDS.
     - high
     - A device change is a change of the variant a cell uses; ``devices/`` builds every
       variant.
     - Fault ``emitter_nx`` caught by lvs (signoff run).
   * - D7
     - Without levels the logic check reads CML lows as ones and reverses emitter junctions.
     - high
     - ``levels`` on every pin, VBIAS from a fixture.
     - Logic check, 17 of 17 at tt and ss (signoff run).
   * - D8
     - Work that fills 8 cores for 45 minutes takes up to 180 minutes on 2.
     - medium
     - The budget is wall time on 2 cores, 60 minutes.
     - ``.ci/run`` timed on 2 cores at every landing: 13 min 02 s at 4513265.
   * - D9
     - The VBIAS track's drop was not budgeted (17 mV on a 0.5 um track).
     - medium
     - 2.1 um Metal3 track, a bias cell every 250 um or less: 1.56 mV with the VEE drop
       (template.md, section 5).
     - Hand calculation, and rows ``bias_vbias_drop_tt`` and ``_ss`` of the ``bias`` bench:
       0.42 mV (tt) and 1.07 mV (ss) to the farthest of 7 tails on 272 um of track (signoff
       run).
   * - D10
     - A 2 ps skew target judged on a netlist without wire resistance.
     - medium
     - Skew netlist with wire resistance, clock pairs drawn as matched pairs.
     - Open (``demo:spec:*``). Pair lengths by ``itrim/pairs.py`` in ``make demo``
       (``tests/test_pairs.py``).
   * - R1
     - A released reset still takes 62.3 % (tt) and 54.6 % (ss) of the tail at the clock
       crossing.
     - high
     - R low 4.6 VT below the crossing: 1.1 % (tt) and 1.2 % (ss) (template.md,
       section 7).
     - ``benches/reset_share.tcl`` (``make study``, ``tests/test_reset_share.py``). Open
       until ``itrim_dffr`` is drawn.
   * - R2
     - The decoder check passes with zero errors after codes 0 and 15 only.
     - medium
     - A code sequence in which every output rises and falls (demo.md, skew bench code
       sequence).
     - ``tests/test_decoder.py`` (C[1] and C[3] swapped). The skew bench is open
       (``demo:spec:*``).
   * - E1
     - A termination on the slice's L2 clock input pulls it to L1, and the tail source
       sees 1.80 V.
     - high
     - The termination goes on an L1 pair of the slice (D0 DN0 and D2 DN2), and on the
       clock input once the ``itrim_buf`` tree exists.
     - ``tests/test_demo_flow.py``: place.tcl refuses a termination on CK CKN or on tm tmn.
       The clock input is open (``unbuilt:demo:clock_tree``).
   * - E2
     - A sine or slow clock caps ``fmax_ghz`` far below 40 GHz.
     - medium
     - One trapezoid with a fixed 3 ps edge at every rate; the generator refuses an edge
       over 0.3 of the period.
     - ``toggle`` bench: 91.25 GHz (tt), 65 GHz (ss) (signoff run); ``tests/test_speed.py``.
   * - E3
     - The half-length rppd variant opens the termination instead of halving it.
     - high
     - The variant keeps its contact bars where the full one has them (Metal1 leads), and
       the row ``term_swing_tt`` has 5 %. The patch changes the schematic alike (W1).
     - Fault ``term_half_length`` caught by ``spec:term_swing_tt`` (signoff run),
       ``tests/test_devices.py``, ``tests/test_term_bench.py``.
   * - E4
     - The headroom bench's 20 ns DC states do not fit the CI budget.
     - medium
     - DC states as operating points and one 2 ns transient: 63 s of CPU a corner point,
       189 s before (template.md, section 6).
     - ``tests/test_headroom_bench.py``: an operating point against a 20 ns hold,
       1.1774 V and 1.1776 V.
   * - E5
     - The DFF, bias and termination issues were each several issues of work.
     - low
     - Split into smaller issues.
     - The issue list.
   * - L1
     - A latch-pair divider clocked by a 300 mV sine miscounts below 4 GHz (tt) and 5 GHz
       (ss).
     - medium
     - Trapezoid clock swept from low to high rates (E2) (speed.md, section 2).
     - ``toggle`` bench (signoff run).
   * - B1
     - Under ``make -j`` two Magic runs meet Magic's file lock and the second stops with
       "could not load".
     - low
     - ``magic/common.tcl`` turns locking off, since its scripts only read.
     - ``make -j4 views`` (template.md, section 8).
   * - B2
     - A DC sweep of the headroom states loses stored values (5 of 15 states wrong for the
       latch's copy, 4 for the DFF).
     - high
     - Not used. Each state is its own operating point.
     - ``tests/test_headroom_bench.py``.
   * - B3
     - ``.nodeset`` does not keep a stored value: a held slave latch comes out in its other
       state.
     - high
     - Storage nodes held by ``.ic``, released in a 50 ps transient; a node that ends more
       than half the swing off fails the bench.
     - ``tests/test_opstates.py``, ``tests/test_headroom_bench.py``.
   * - B4
     - A ``command`` bench gets only the netlists of the cells it names, so the latch went
       unjudged.
     - high
     - The bench names every cell of the library.
     - ``tests/test_config.py`` holds the two lists equal.
   * - B5
     - The switching case ran 80 periods after 120 ns of DC states.
     - low
     - It starts from the transient's own operating point and runs 20 periods;
       ``vce_max`` at tt moved from 1.2667 V to 1.2679 V.
     - Row ``vce_max`` (signoff run).
   * - P1
     - With every connected shape in the LEF pins, the slice's routing spent 8 min 16 s in
       pin access.
     - medium
     - Pins written as the labelled shapes only (``lef write -pinonly``): 2.9 s.
     - ``make demo`` step times, routed check (signoff run).
   * - P2
     - ``itrim_dff``'s slave clock stripes cannot be reached on Metal3, so the router jogged
       Metal2 into the rail zone.
     - medium
     - The DFF's Metal3 clock runs are shapes of its CK and CKN pins.
     - Fault ``dff_clock_runs_unpinned`` refused by ``demo/route.tcl``
       (``tests/test_demo_flow.py``).
   * - P3
     - The router's CK and CKN trees came out 19.4, 20.3 and 92.8 um apart in length.
     - high
     - ``demo/route.tcl`` draws the clock pair itself: 1.60 um apart in 304 um.
     - ``itrim/pairs.py`` with its 20 um bound in ``make demo`` (``tests/test_pairs.py``).
   * - P4
     - With Metal2 wires allowed, 86 um of jogs over the cells and 7 of 11 router-made pairs
       on different layers.
     - medium
     - Router wires on Metal3 to Metal5, Via2 onto the pin stripes.
     - Pair table of ``make demo`` (demo.md, pair lengths).
   * - P5
     - Pairs whose stripes stand at different heights (Q QN, QE QEN) differ by 2.9 to
       5.7 um.
     - low
     - None for the drawn cells: within the 20 um bound. A later cell that wants a matched
       output pair keeps both stripes at one height.
     - ``itrim/pairs.py`` bound in ``make demo``.
   * - P6
     - OpenROAD's ``initialize_floorplan`` snaps the core's corner to a whole row height.
     - low
     - ``demo/place.tcl`` makes the rows itself (10.08 um margin).
     - ``make demo`` (place.tcl stops on unequal rows).
   * - S1
     - ``itrim_dff`` as first sized: clock-to-Q 17.16 ps at ss against 15 ps.
     - high
     - Tail 2.86 mA, RL 100 ohm, followers 1.3 mA, wires sized for 3.19 mA (speed.md,
       section 5).
     - Row ``dff_clk_q``: 14.649 ps (ss), 11.326 ps (tt) (signoff run). The margin is
       0.35 ps.
   * - S2
     - The faster DFF lost data at its falling clock edge under the logic check's ramps.
     - high
     - Master ``itrim_latch_m`` with its hold-side clock device at Nx = 2.
     - Logic check, 17 of 17 (signoff run).
   * - S3
     - The npn13G2 self-heating stopped divider transients with "Timestep too small".
     - medium
     - ``.option reltol=1e-5`` in every speed deck.
     - Every bench of the signoff run. Not proven for new decks.
   * - S4
     - A transient stopping on a corner of a PULSE source stops with "Timestep too small".
     - medium
     - Benches stop half an edge after the measured window.
     - ``toggle`` and ``dff`` benches (signoff run).
   * - S5
     - signoff's lef check failed the antenna ratio of Q and QN with RL 3.5 x 1.08 um.
     - low
     - RL drawn 4.5 x 1.46 um, same resistance. No own check, since the counting is
       signoff's (template.md, section 3, item 7).
     - lef check (signoff run).
   * - S6
     - The headroom state check failed on a floating emitter node with no state lost.
     - medium
     - Only storage nodes decide (``itrim/opstates.py check --hold``).
     - ``tests/test_opstates.py``; stretch row at four points (signoff run).
   * - S7
     - A singular matrix in dynamic gmin stepping stopped the headroom bench at ss.
     - medium
     - A run fails on it unless true gmin stepping completes after it.
     - ``tests/test_speed.py`` (both orders).
   * - S8
     - The resized latch puts 3.24 mA in a rail between straps 40.32 um apart, over 3.0 mA.
     - medium
     - Straps every 30.24 um: 2.43 mA (template.md, section 5).
     - Hand calculation; routed check (signoff run).
   * - S9
     - RE 0.2 um from the cell edge breaks pSD.b, EXTB.b and Sal.b in abutment.
     - high
     - RE placed 0.44 um from the edge.
     - Abutment check (signoff run).
   * - S10
     - Under the kit's mismatch ``itrim_dff`` lost held values: 3 of 10 samples at ss.
     - high
     - Hold pairs at Nx = 2, out of high injection. Slave followers at Nx = 2, 1.5 times
       the current.
     - Row ``dff_race`` (signoff run).
   * - C1
     - A comment moved onto the end of ``set vbias 1.5`` in ``benches/lib.tcl`` broke the
       test that reads VBIAS from that line, and a comparison with comments stripped did not
       see it.
     - low
     - The line stands alone again. A restyle is judged by the full test run, not by the
       comparison alone.
     - ``tests/test_headroom_bench.py`` (``.ci/run``).
   * - C2
     - The documents disagreed with the build: straps every 40.32 um and 2.34 mA a rail in
       the template's table against 30.24 um and 2.43 mA drawn, 4.8 mA against 4.9 mA in
       ``demo/route.tcl``, 129.4 fF against 127.7 fF of DFF wiring.
     - low
     - Corrected to the build and the signoff run.
     - None beyond reading: no test reads the documents.
   * - T1
     - ``itrim_latch`` with one of its five ptap1 ties removed (18.44 um between ties
       against 10 um) passed drc, lvs, logic and lef.
     - high
     - ``make template`` checks the template's numbers on every drawn layout: ties, rails,
       VBIAS track, pin grid (template.md, section 2).
     - ``tests/test_template.py`` (``tests/cases/itrim_latch_ptap_gap.mag``), ``make template``
       in ``make test``.
   * - T2
     - ``itrim/pairs.py`` stopped with an IndexError (a traceback, exit 1, the code of a pair
       past its bound) on a RECT cut short at the end of a net.
     - medium
     - The bound test reads the closing token's index, so the DEF is refused (exit 2).
     - ``tests/test_pairs.py``, garbled DEF cases.
   * - V1
     - Every tail was biased by an ideal 1.5 V source, and no cell of the library set VBIAS.
       On it the latch's DC swing moved from 265.8 to 311.7 mV over -40 to 125 C, 16 % of
       its 284.0 mV (typical models, 3.3 V, a throw-away schematic run).
     - high
     - ``itrim_bias`` holds the voltage across RE, and every cell's fixture and every bench
       use it. The latch's swing spreads 8.6 % (tt) and 6.5 % (ss) over 2.97 to 3.63 V by
       -40 to 125 C (bias.md).
     - ``bias`` bench and its datasheet rows, fixtures of every cell (signoff run).
   * - V2
     - A resistor from VCC into a replica of the tail has 1.8 V across it, so the supply's
       10 % moves the tail by 18 % and ss's 2.97 V takes the swing under 250 mV.
     - medium
     - A dVBE reference, which depends on the supply only through the tails' own VCE.
     - Hand calculation. Rows ``bias_tail_supply_tt`` and ``_ss`` (signoff run).
   * - V3
     - A reference pair at the tails' density (3 mA in Nx = 1) has no operating point: its
       ohmic drops hide dVBE, and the two currents did not cross between VBIAS 1.0 and
       2.0 V (a throw-away schematic run).
     - medium
     - The pair runs at 0.32 mA, and R1 carries the difference of densities.
     - ``tests/test_bias_bench.py``: the reference current against dVBE over an R2 computed
       from the kit's sheet and head resistances.
   * - V4
     - An rppd pull-down on VBIAS failed signoff's lef check: signoff counted its body as
       5 um2 of gate, Magic's ANTENNAGATEAREA was 53.6 um2 (the npn13G2 bases as well).
     - low
     - The pull-down is the diode XQP with its resistor on the emitter side, so no poly is
       on the pin's net. Neither count is a gate oxide, and no rule was changed.
     - lef check (signoff run).
   * - V5
     - Two bias cells on one VBIAS net do not share the load. The idle cell's helper XQH
       turns off and sees up to 1.73 V (wcs, 3.63 V, 125 C), and XQB's collector on a
       resistor to VCC went over the bar as well (throw-away schematic runs).
     - high
     - XQB's collector on n1, so its VCE is RA's 1 V drop on or off. One bias cell a VBIAS
       net, written in the datasheet, and each row of the slice has its own net.
     - ``tests/test_demo_flow.py``: place.tcl refuses a net with no bias cell or two.
   * - V6
     - A trial harness hung its tails' collectors on VCC. At 3 V across them they broke
       down and sourced 43 uA into VBIAS, which made a latched bias look alive.
     - medium
     - The ``bias`` bench holds a tail's collector at vdd - 1.85 V, where the latch's clock
       pair puts it.
     - ``benches/bias.tcl``, ``tests/test_bias_bench.py``.
   * - V7
     - The benches' ``value`` in ``benches/lib.tcl`` took ``nan`` and ``inf`` as numbers,
       because Tcl doubles accept them.
     - medium
     - ``value`` refuses a figure that is not finite.
     - ``tests/test_speed_bench.py``.
   * - V8
     - In 8 of the ``bias`` bench's 10 ss operating points dynamic gmin stepping fails and
       true gmin stepping completes, as in S7.
     - low
     - None. Two points agree with separately written decks within 1e-4.
     - ``tests/test_bias_bench.py``.
   * - V9
     - The stretch row ``vce_max_stress`` misses at 3.63 V and 125 C with typical models:
       the bias cell's helper XQH reaches 1.411 V in the switching case, where VBIAS dips by
       9 to 13 mV. In DC XQH and XQ1 are both at 1.39 V there.
     - medium
     - None. Their VCE follows the supply one for one (XQH's collector and the cascode
       bases hang from VCC, VBIAS does not), and at 2.97 V and -40 C XQH keeps only 0.51 V.
       A 133 ohm rppd in XQH's collector moved the worst device by 5.5 mV only, XQ1 then
       being as high (a schematic run of the headroom bench, not kept). The binding rows
       keep 0.44 V (tt) and 0.45 V (ss) on the cell.
     - ``headroom`` bench, stretch row ``vce_max_stress`` (signoff run).
   * - W1
     - The planted fault ``term_half_length`` as first specified, the half-length rppd in the
       layout alone, fails LVS: signoff compares rppd lengths (``XRP is rppd W=10 L=1.65 in
       the schematic and W=10 L=0.825 in the layout``), so the swing row is never reached.
     - medium
     - The patch changes the schematic alike, as ``dff_d_swap`` does, and the variant's
       Metal1 leads keep the cell's placement and wiring. Only the swing shows the fault.
     - Fault ``term_half_length`` (signoff run), ``tests/test_term_bench.py``.
   * - W2
     - A 0.21 um Metal2 pin stripe and one Via2 carry about 0.4 mA (2 mA/um), against the
       6 mA a side that 300 mV on 50 ohm needs. The routed slice wires its terminated pairs
       with the router's minimum-width wires.
     - medium
     - None in the cell, whose pins follow the template. The datasheet says that a
       terminated pair must be routed with wide wiring, and the slice's terms are a
       placement and LVS exercise (demo.md).
     - None: no check judges the current density of signal wires.
   * - F1
     - Yosys's ``dfflibmap`` cannot map a single-ended register onto ``itrim_dff``. It skips
       a flip-flop cell with inputs outside its ``ff`` group, and DN, CKN and VBIAS each are
       one. The plan named DN and CKN only.
     - low
     - None in the cells, whose pairs are the design. Blocks are structural netlists, and
       doc/char.md says so. Yosys still reads the Liberty.
     - ``tests/test_yosys_map.py`` (the Liberty fails to map, a copy without the three maps);
       signoff's ``liberty`` check.
   * - F2
     - The energy of an edge is a residue of about 60 pJ of static energy in signoff's
       window. signoff's runs give -1097 fJ (DFF) and -1089 fJ (latch) at tt, the
       characteriser 1.219 and -4.985 fJ.
     - medium
     - The characteriser takes signoff's window and each state's own static current, and
       refuses an edge over 0.1 % of the static energy. Energy is under ``[models] differs``
       with both figures.
     - ``tests/test_char.py`` (the 0.1 % bound); signoff run (note of the arcs check).
   * - F3
     - D's capacitance depends on the clock state: 6.17 fF opaque and 10.7 fF transparent at
       tt for the DFF's master.
     - medium
     - Characterised with CK held high, signoff's state; the other state is in doc/char.md.
     - ``tests/test_char_hand.py`` (capacitors and base charge, both states).
   * - F4
     - The Liberty was not rebuilt in CI.
     - medium
     - ``make test`` characterises both corners into ``build/lib/``, and a rebuilt entry
       compares ``lib/*.lib``. 1109 s of CPU for the two cells (doc/char.md).
     - Rebuilt check (signoff run).
   * - K1
     - The npn13G2 self-heating lasts several ns, so a run keeps the temperatures of its
       operating point. Started with CK held high, the DFF's CK to Q read 6.07 ps at tt
       (14 ps, 25 fF), 12 % under a toggling path's 6.90 ps.
     - high
     - Every characteriser run starts with each pair at its crossing and leaves it in
       10 ps. signoff's held runs read up to 1.96 ps faster on passing items.
     - ``tests/test_char_hand.py`` (table against a reference deck started so, and a held
       start at least 5 % faster).
   * - K2
     - signoff times one pin at half its swing, where the pair crosses later on a rising
       follower: 56.58 ps in the table against 52.62 ps for the latch's D to QE at ss,
       30 ps and 320 fF.
     - medium
     - None in the tables, which are timed at the pairs' crossings. A ``tool:`` row in
       ``signoff/pending``.
     - ``tests/test_char_hand.py`` (the DFF's table against a second ngspice run timed at
       the crossings).
   * - K3
     - signoff's charge over swing takes the end current off the whole window and loses a
       base current that starts at the edge: it reads the latch's D 27 to 67 % low, and its
       CK at ss from 0.033 fF.
     - medium
     - The characteriser takes each side of the edge at its own current. Five ``tool:``
       rows in ``signoff/pending``.
     - ``tests/test_char.py`` (a stepped base current is no charge); ``tests/test_char_hand.py``.
   * - K4
     - A push-out bound of 10 % of the delay refused every offset at 50 ps clock edges,
       where the DFF's delay is near zero or negative.
     - medium
     - The push-out is 1 ps of time.
     - ``tests/test_char.py`` (the bound just inside and past).
   * - K5
     - A hold of the DFF is negative at some points (-4.77 ps at tt, 50 ps edges), which
       ``$hold`` cannot take.
     - low
     - The specify blocks use ``$setuphold``.
     - ``tests/test_specify.py``; signoff's ``liberty`` check.
   * - K6
     - The writer's tests found four faults: a pass and a fail at one offset taken as a
       boundary, a JSON ``true`` read as 1 s, ``lef_area`` reading the next macro's SIZE,
       and a passive cell given twice written twice.
     - low
     - Each refused now.
     - ``tests/test_char.py``.
   * - K7
     - The ``dff`` and ``latch`` benches start from an operating point with CK low and
       measure within 2.4 ns, so their delays carry that state's self-heating. After 25 ns
       of toggling, the FO4 bench read Q 7.60 ps and QE 10.54 and 10.60 ps at tt, against
       the datasheet's 8.34 and 11.19 and 11.37 ps (a run of 130 periods outside the
       repository). ss was not run.
     - medium
     - None yet. The rows ``dff_clk_q`` and the datasheet keep the bench's figures, which
       are the slower ones at tt. The Liberty takes the toggling state (K1).
     - None: no check compares the benches' start with a toggling run.
   * - F5
     - The hand figure for tau took gm as I / 2 VT (55.8 mS at tt), six to seven times too
       small a constant.
     - medium
     - gm is one npn13G2's dIC/dVBE at the hold device's bias from an AC run (18.77 mS tt,
       14.42 mS ss), less 1/RL, and C adds the device capacitances to the extracted ones:
       5.88 ps at tt and 10.14 ps at ss, 15 % and 24 % under the growth constant
       (doc/speed.md, section 6).
     - ``tests/test_meta_hand.py`` at tt and ss (within 35 % of the bench's growth constant).
   * - M1
     - ``itrim_dff`` with the fanout-of-four load resolves with tau 7.08 ps at tt and
       13.43 ps at ss, over the 5 ps row at both corners (the growth constant agrees within
       2.1 %).
     - high
     - None here. The next step redesigns the flip-flop for tau.
     - ``meta`` bench, row ``tau`` (signoff run). Open: ``itrim:spec:tau``.
   * - M2
     - The growth run with D held at 1 grew to the same side for both signs of its 0.1 mV
       start at ss: the opaque data pair's leakage moves the latch's balance by about as much.
     - medium
     - D is held at its crossing in the growth run, and the fit needs one run of each sign.
     - ``meta`` bench; ``tests/test_meta.py`` (a missing sign fails).
   * - M3
     - On the late side, 1e-12 s from the balance, Q only dips and never reaches half its
       swing, and near the balance the Q crossing comes before the decision.
     - medium
     - The delay runs to the last pass of half the final difference. A point without it
       ends the fit window, which needs four points.
     - ``tests/test_meta.py`` (a dip just under and just over half, too few points).
   * - M4
     - The shared operating point of the bench's runs took about 1500 (tt) and 1700 (ss)
       iterations with the fanout-of-four load, and at ss .nodeset values met a NaN in the
       npn13G2 thermal limiting and fell back to gmin stepping (16.8 s a run).
     - low
     - The operating point is solved once and held with .ic in every run: 10.3 s a run at
       ss, 3.7 s at tt.
     - Run time of the meta run (doc/speed.md, section 6).
   * - M5
     - A maximum time step of 3 ps put a run 1e-15 s from the balance on the other side.
     - medium
     - The bench keeps the characteriser's 1 ps step.
     - None: the step is a setting of benches/meta.tcl.
   * - M6
     - The shallowest decade of the sweep lies off the line (at tt a slope of 5.4 ps against
       7.0 ps), because the clock edge still moves the master there.
     - low
     - The window grows from the four deepest offsets while every decade's slope stays
       within 5 % of the fit.
     - ``tests/test_meta.py`` (a decade just inside and just past 5 %, a curve whose slope
       doubles).
   * - M7
     - The Liberty holds setup and hold at 5 and 50 ps edges. Interpolated linearly to
       14 ps it gives a setup of 7.5 ps (D rising, tt) against the ``meta`` bench's 5.55 ps.
     - low
     - None: the error is pessimistic, and a third constraint edge would add 125 % to the
       characteriser's constraint runs.
     - None: no check interpolates the Liberty.
   * - M8
     - The growth runs took the bench's 1 ps time step. A master resized for tau (hold pair
       Nx = 4, 1.5 times the tail, a netlist probe outside the repository) grew from 1 to
       10 mV in 6.5 ps at tt, 7 points against the fit's 8, and the bench failed.
     - medium
     - The growth runs take at most 0.1 ps a step: 160 points at tt and 307 at ss as drawn,
       66 for the probe. The growth constant moved by 0.1 %.
     - ``meta`` bench (meta run); ``tests/test_meta.py`` (too few points fail).
