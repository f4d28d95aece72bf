# Demonstrator `itrim_demo` (first slice routed)

The demonstrator is the retiming path of *Design of Multi-GHz Data Converter Components*,
chapter 5, built from Itrim cells. It contains a 4-bit input register, the row/column
thermometer decoder, 15 retiming DFFs, the clock tree, a divide-by-two trigger output, bias
and reset. Its first slice, the trigger and four retiming DFFs with their bias cells and two
terminations, is placed and routed for signoff's routed check (section "Routed slice"). The
rest is not built yet (`signoff/pending`, rows `demo:*` and `unbuilt:demo:*`).

## Decoder equation
With the row code r = (B3 B2) and the column code c = (B1 B0), R[i] = 1 when r >= i and
C[j] = 1 when c >= j (equations 5.2 and 5.3, with R[0] = C[0] = 1 and R[4] = 0). Output
k = 4 i + j (k = 1 to 15) is

    Q[i,j] = R[i] C[j] + R[i+1]

Equation 5.1 as printed, R[i] C[j] + R[i-1], reduces to R[i-1] because R[i] implies R[i-1].
We build the corrected form (design review D3). `itrim/decoder.py` is the logic model, and
`tests/test_decoder.py` checks it against the thermometer code for all 16 codes and shows
that the printed form is wrong for each of the 15 outputs. The decoder of the
demonstrator's netlist, which the slice does not contain yet, is to be written from that
model's equation.

## Skew bench code sequence
Requirements of the `skew` bench (architecture, section 4), in priority order:
1. The code sequence visits all 16 codes, and every one of the 15 outputs rises and falls at
   least once. `itrim.decoder.bench_sequence()` gives such a sequence (0, 15, 1, 14, ... 7,
   8, 0), and `check_sequence()` refuses one that misses a code or an edge.
2. Each retimed word is compared with the thermometer code of the code applied at the
   block's input (`decode_errors()`), and the count is the figure `skew.errors`.
3. Skew is the worst spread over outputs, both edges and all codes of the sequence.

The reason is case 2 of the second plan review (design review R2). A netlist that swaps C[1]
and C[3] gives the right word for codes 0 and 15, so a sequence 0, 15, 0 counts no error,
while code 1 sets output 3 instead of output 1. LVS cannot see it, since the layout follows
the same netlist. `tests/test_decoder.py` holds that case (0 errors on 0, 15, 0, and errors
on `bench_sequence()`), and every swap of two column signals is caught the same way.

## Routed slice
`make demo` builds the slice from source in `build/demo/`. `demo/place.tcl` and
`demo/route.tcl` run in OpenROAD and `demo/gds.tcl` in Magic, then `python3 -m itrim.pairs`
measures the routed DEF. signoff's routed check judges the ODB and the GDS (`[routed]` in
signoff/itrim.toml).

The netlist is `demo/itrim_demo.v`. The LVS reference `demo/itrim_demo.spice` is written from
the same cell list, never from the layout. The slice contains:
1. The trigger, a divide-by-two of two `itrim_latch`. `u_trig_m` has its clock pins twisted
   (transparent while CK is low) and takes the slave's inverted output. `u_trig_s` toggles
   on every rising edge of CK, and its QE QEN are the block pins TQE TQEN.
2. Four retiming `itrim_dff`, `u_rt0` to `u_rt3`. D DN come from block pins D0 DN0 to
   D3 DN3, CK CKN from the block's clock pins, and QE QEN go to block pins QE0 QEN0 to
   QE3 QEN3.
3. Two `itrim_bias`, `u_bias0` and `u_bias1`, one a row. Each drives its own row's VBIAS
   net (`vbias0`, `vbias1`), which the abutting cells' Metal3 tracks carry along the row, so
   the slice takes no bias from outside (section "Bias"). VCC and VEE reach every cell by its
   rails.
4. Two `itrim_term`, `u_term0` on D0 DN0 (the D DN of `u_rt0`, row 0) and `u_term1` on
   D2 DN2 (`u_rt2`, row 1). Each side is 50 ohm to VCC. The cell's VBIAS is only the
   template's track, which joins its row's net.

CK and CKN of the slice need edges of at most 14 ps (20 to 80 %), the clock of the cells'
datasheets. With 50 ps edges the trigger divider switches more than once a period.

The retiming DFFs' Q QN and the master latch's QE QEN load nothing.

Floorplan (place.tcl computes it from the cell list):

    row 1 (MX):  u_bias1 itrim_bias | u_term1 itrim_term | u_rt2 itrim_dff | u_trig_s itrim_latch | u_rt3 itrim_dff
    row 0 (R0):  u_bias0 itrim_bias | u_term0 itrim_term | u_rt0 itrim_dff | u_trig_m itrim_latch | u_rt1 itrim_dff

Each row is 291.84 um of `itrim_site` (608 sites) and is filled. No fill cell exists yet, so
place.tcl stops when rows come out unequal. The rows share their VCC rail, and VEE runs
along the block's bottom and top edges. The core is 291.84 x 52.92 um, and a 10.08 um margin
on every side holds the block pins and the outer rails' halves. place.tcl makes the rows
itself, because OpenROAD's initialize_floorplan snaps the core's corner to a whole row
height (26.46 um) from the die's origin and would not keep that margin (design review P6).

Routing:
1. Supply. TopMetal1 straps and via stacks are as the cell template gives them
   (doc/template.md, section 5, item 6). The straps are the VCC and VEE pins, on the die's
   bottom and top edges. They stand 30.24 um apart since issue 8 (40.32 um before), for the
   resized latch's current.
2. VBIAS. No wire. route.tcl marks `vbias0` and `vbias1` special with USE ANALOG, so the
   router leaves them alone and the pair measure skips them.
3. Clock pair. route.tcl draws CK CKN as a matched pair in special wiring, which the router
   leaves alone (design review P3, D10). A Metal4 trunk runs from the block pins, a Metal5
   branch pair runs in each row (P at cell height 7.77 um, N at 8.61 um, mirrored in
   row 1), and Metal4 drops go to each load. All of it is on adjacent tracks with P left. A
   DFF is landed by a Via3 on its Metal3 clock runs (doc/template.md, section 4, item 4),
   and a latch by Via2 and Via3 stacked on a Metal3 patch on its Metal2 stripe. The router
   routes each net alone. Left to it, the pair's two trees came out 19.4 um and 20.3 um
   apart in length (two strap offsets), and 92.8 um apart once the DFF's clock runs were
   pins (runs of 2026-12-20).
4. The other 22 signal nets. OpenROAD's global and detailed router lays them with wires on
   Metal3 to Metal5 and Via2 onto the cells' Metal2 pin stripes (detailed_route, seed 1),
   with no violation left. Block pins are Metal4 on the bottom edge (row 0's loads) or the
   top edge (row 1's), at the x of the cell pin they feed (the DFF's, for a terminated
   pair), so P and N start one track apart.

Two changes to the cells came from routing. Pin access was slow while every connected shape
was part of a LEF pin (design review P1), and the DFF's slave clock stripes could not be
reached on Metal3 (design review P2). Both are described in doc/template.md, section 4,
items 3 and 4.

### Bias
Each row is biased by its own `itrim_bias` at the row's left end:
- The tails it feeds (two in each DFF and one in the latch) lie in the 216.96 um to its
  right. That is inside the 250 um run that one bias cell feeds from one end (architecture,
  section 5), which the `bias` bench measures. The termination draws nothing from the
  track, which only passes through it.
  A bias cell between the DFFs and the latch would shorten the farthest run to 116.6 um, but
  the track's drop over 250 um is already 0.73 mV (doc/template.md, section 5, item 4). At the
  end the DFF, latch, DFF order stays and the trigger latches still stand one above the other.
- The two rows have separate VBIAS nets. The slice needs no wire for them, and each bias cell
  runs alone, as its bench measures it. Before the bias cells, one net joined
  both rows' tracks through a Metal4 strap to a block pin (design review D4). The strap and
  the VBIAS block pin are gone.
- place.tcl stops when a row's VBIAS net has no bias cell or two, or when a cell of the row is
  on another net (tests/test_demo_flow.py).

One net with the strap kept would have been the smaller change, but two bias cells on one net
do not share the load. We checked this with ngspice operating points of two `itrim_bias`
schematics on one net with the slice's ten latch tails, and a 5 mV source in series with one
cell's XQ1 base, of either sign. The cell that asks the higher VBIAS takes the whole load,
and the other's beta helper XQH turns off. Its collector then rises towards VCC at no
current and it goes over the 1.4 V bar (design review V5):

| models, supply, temperature | helper currents (mA) | highest VCE, idle cell | highest VCE, driving cell |
|---|---|---|---|
| typical, 3.3 V, 25 C | 0.57 to 0.62 and 0 | 1.35 to 1.42 V (XQH) | 0.93 to 0.99 V |
| wcs, 3.63 V, 125 C | 0.70 to 0.75 and 0 | 1.68 to 1.73 V (XQH) | 1.33 to 1.38 V |
| wcs, 2.97 V, -40 C | 0.49 to 0.58 and 0 | 0.90 to 1.01 V | 1.28 to 1.48 V (XQA) |

These decks are throw-away runs, not a bench of the repository. An earlier version of the
cell, with XQB's collector on a resistor to VCC, also put XQB over the bar in the idle cell.
XQB's collector now sits on n1, which holds its VCE at RA's drop of 1 V.

### Terminations
The terminations are on L1 data pairs and not on the clock. CK CKN are L2, and a 50 ohm
pull-up to VCC would lift the clock to L1, where the tail sources see 1.80 V (design review
E1). A termination moves to the clock input with the `itrim_buf` tree (step 8).

One termination goes in each row, because the rows must be equally wide while no fill cell
exists. Each stands just left of the DFF whose D DN it terminates, between the bias cell and
that DFF. Its P N stripes are then 17.76 um from the DFF's D DN, and the router joins each
pair of stripes with a Metal3 run (38.76 um for D0 against 21.00 um for the unterminated
D1). To the DFF's right the stub would be 82.56 um, and a throw-away run with both
terminations there gave 105.24 um for D0.

place.tcl stops when a termination is not on a block input pair that feeds exactly one DFF's
D DN with P on D, when a DFF has two, or when it is off its row's VBIAS net
(tests/test_demo_flow.py). The first rule also refuses one on CK CKN, one on the trigger's
tm tmn and one with P and N swapped.

A terminated input pin feeds two cell pins. Its block pin goes at the x of the one with gate
area in its LEF (ANTENNAGATEAREA), which is the DFF's input stage, and place.tcl stops
unless exactly one has it. The termination's resistors have none, so the rule needs no cell
name.

The router's wires cannot carry a termination's current. A 300 mV swing on 50 ohm needs
6 mA a side, while a minimum-width Metal3 or Metal4 wire carries about 0.4 mA at 2 mA/um
(technology LEF), a Via2 cut 0.4 mA, and the 0.21 um Metal2 pin stripes about the same.
The slice's terminated pairs are therefore a placement and LVS exercise. A chip must route
such a pair with wide wiring.

### Pair lengths
Requirements of the pair measure (`itrim/pairs.py`), in priority order:
1. Every signal net of the block is half of a pair, P and N named as the cells name them
   (CK and CKN, D0 and DN0, tm and tmn). A net without a partner fails.
2. A net's length is the sum of its routed segments, from NETS and SPECIALNETS alike. Vias
   and patches add none. Nets of USE POWER, GROUND and ANALOG (`vbias0`, `vbias1`) are left out.
3. A pair whose |P - N| exceeds the bound fails `make demo`.

The bound is 20 um. The design review puts a 450 um Metal4 branch at 93 ohm and 42 fF, about
2 ps of RC delay (0.5 R C). That delay grows as the length squared, so at 450 um it grows by
2 x 1.95 ps / 450 um = 8.7 fs a um. 20 um is then 0.17 ps, under a tenth of the 2 ps skew
target.

Pair lengths of the routed slice with its bias cells and terminations (`make demo`,
2026-12-21, table written by `python3 -m itrim.pairs build/demo/2_route.def --bound 20`):

| pair | P (um) | N (um) | P - N (um) | P layers | N layers | within 20 um |
|---|---|---|---|---|---|---|
| CK CKN | 319.43 | 321.03 | -1.60 | Metal3 Metal4 Metal5 | Metal3 Metal4 Metal5 | yes |
| D0 DN0 | 38.76 | 39.18 | -0.42 | Metal3 Metal4 | Metal3 Metal4 | yes |
| D1 DN1 | 21.00 | 21.42 | -0.42 | Metal4 | Metal4 | yes |
| D2 DN2 | 40.44 | 40.02 | +0.42 | Metal3 Metal4 | Metal3 Metal4 | yes |
| D3 DN3 | 20.58 | 21.00 | -0.42 | Metal4 | Metal4 | yes |
| QE0 QEN0 | 23.10 | 19.74 | +3.36 | Metal4 | Metal4 | yes |
| QE1 QEN1 | 23.10 | 19.74 | +3.36 | Metal4 | Metal4 | yes |
| QE2 QEN2 | 23.10 | 19.74 | +3.36 | Metal4 | Metal4 | yes |
| QE3 QEN3 | 23.10 | 19.74 | +3.36 | Metal4 | Metal4 | yes |
| TQE TQEN | 23.10 | 19.74 | +3.36 | Metal4 | Metal4 | yes |
| tm tmn | 41.28 | 44.22 | -2.94 | Metal3 Metal4 | Metal3 Metal4 | yes |
| ts tsn | 40.38 | 45.12 | -4.74 | Metal3 Metal4 | Metal3 Metal4 | yes |

A terminated pair has two loads on each net, and the measure sums every segment of the
tree, so D0 DN0 and D2 DN2 count their stubs to the termination as well.

Only the clock pair is drawn as a pair. The router routes every other net alone, but from
pins one track apart and on the same layers (Metal3 to Metal5 wires, Via2 onto the Metal2
pin stripes), and every pair above came out on the same layers. With Metal2 wires allowed
as well, the router laid 86 um of Metal2 jogs over the cells and seven of the eleven
router-made pairs differed in layers (an earlier run of 2026-12-20, design review P4).

The QE QEN pairs differ by 3.36 um because the cells' QE and QEN stripes stand at different
heights (13.2 to 15.2 um, and 10.0 to 12.0 um in the latch or 10.0 to 11.0 um in the DFF).
tm tmn and ts tsn differ by 2.94 and 4.74 um
for the same reason (Q and QN stripes), and no routing takes that out (design review P5). A
later cell that needs a matched output pair must keep its two stripes at one height.

Hand measurement (tests/test_pairs.py): in an excerpt of an earlier routed DEF of the slice
(tests/cases/route_excerpt.def), tm's segments sum to 21.12 + 14.28 + 5.04 = 40.44 um and
tmn's to 21.12 + 23.10 = 44.22 um from their coordinates, and the measure gives the same. In
the run above the router-made nets add up to 627.6 um by the measure, and OpenROAD reports
627 um of wire for them.

### Area, wire length and run time
Die, core and wire come from the `make demo` run above. The run times come from a `make demo`
run of 2026-12-20 on the DFF as it was before the Nx = 2 hold pairs (8 cores,
`build/demo/times.txt`), and the 2-core times are the range of three runs of the same three
scripts under `taskset -c 0,1` with `JOBS=2`, which wrote the same routed DEF.

| figure | value |
|---|---|
| die | 312.00 x 73.08 um = 22,801 um2 |
| core (two rows) | 291.84 x 52.92 um = 15,444 um2, all of it cells |
| signal wire, router-made (22 nets) | 627 um (OpenROAD's report), of which 155 um Metal3 and 471 um Metal4 |
| signal wire, clock pair (script-made) | 640.5 um (the measure, 319.43 + 321.03) |
| placement (demo/place.tcl) | 0.26 s, 0.27 to 0.39 s on 2 cores |
| routing (demo/route.tcl: supply, VBIAS nets, clock pair, router) | 3.60 s on 8 threads, 4.48 to 4.84 s on 2 |
| GDS (demo/gds.tcl) | 1.07 s, 0.95 to 1.10 s on 2 cores |

signoff's routed check passes on this GDS (`signoff run signoff/itrim.toml --only routed`,
2026-12-21): every row cell, `itrim_term` included, is used as now drawn, the kit's KLayout
deck finds no violation and LVS matches 174 devices.
