# Itrim cell template

Every Itrim row cell keeps the numbers below (architecture, section 3.4, requirement 1). The
Magic scripts read them from `magic/template.tcl`, and `magic/site.tcl` writes the site LEF
(`lef/itrim_site.lef`) from the same file.

The measured figures on this page come from these runs:

| run | what was run |
|---|---|
| signoff run | `signoff run signoff/itrim.toml` of 2026-12-20 (issue 8, the speed benches). Bench `headroom` (benches/headroom.tcl) in full mode: each DC state is an operating point held in its stored state, followed by a transient of the states and of 20 periods of a 40 GHz clock. The netlists are those of `signoff extract` (Magic, with parasitic capacitance) of `itrim_latch` and `itrim_dff` as resized in issue 8 (section 3, item 6). Each corner point has its folder under `build/signoff/itrim/spec/headroom/`. |
| race repair run | `signoff sim signoff/itrim.toml dff toggle race headroom meta` of 2026-12-21, the same benches on `itrim_dff` with both hold pairs at Nx = 2 and the slave `itrim_latch_s` (section 3, item 6). Every figure of `itrim_dff` and of the bias cell below comes from it, unless another run is named. |
| issue-6 signoff run | The same run of 2026-12-19, on the cells as first sized (tail 2 mA, RL 153 ohm, followers 1 mA). |
| earlier signoff run | The same on `itrim_latch` alone, with the bench in its earlier form (six DC states held 20 ns each in a transient, then 2 ns at 40 GHz), 2026-12-19. |
| dc run | That earlier bench with `ITRIM_HEADROOM_MODE=dc` (the first state, D = 1 and CK = 1, held 20 ns) on the latch's extracted netlist, with the same corner headers. |
| DRC runs | The kit's KLayout deck (`run_drc.py`, flat mode, density rules off) on test cells, and signoff's drc and abutment checks on `itrim_latch`. |

## 1. Supply and corners
1. VCC is 3.3 V and VEE is 0 V. VEE is also the substrate and the VSS of the kit's 1.2 V
   cells.
2. The supply is set by the stack, which is two levels deep (data or hold pair on the clock
   pair on the tail). The tail source's collector sits two VBE under VCC and its emitter is
   set by VBIAS, so its VCE moves one for one with the supply.
   - At ss (2.97 V, 125 C) the latch's tail source keeps 0.698 V (signoff run), clear of
     saturation.
   - At 3.63 V, 125 C it reaches 1.3254 V, 75 mV under the 1.4 V bar, and the DFF's master
     reaches 1.3844 V (section 6). The bias cell's helper XQH reaches 1.4061 V there, over the
     bar in the stretch row (design review V9).
   - A supply 0.3 V lower would leave it about 0.4 V at ss. One 0.1 V higher would put it
     at about 1.43 V (latch) and 1.49 V (master) at its upper limit, over the bar.
   - The clock pair is the highest device at 25 C and -40 C (1.316 V at 3.63 V, -40 C). It
     depends on temperature more than on the supply.
3. The corners are the locked ones: tt (typical, 3.3 V, 25 C) and ss (hbt, res and cap wcs,
   MOS ss, 2.97 V, 125 C). The stretch row `vce_max_stress` adds 3.63 V at -40 C and 125 C.

## 2. Site, rails, bias track
| item | value | reason |
|---|---|---|
| site `itrim_site` | 0.48 x 26.46 um, SYMMETRY Y | one Metal2 pitch wide, 7 kit rows (7 x 3.78 um) and 63 Metal1 pitches (0.42 um) high |
| VEE rail | Metal1, y = 0 to 3.0 um, full width | bottom edge. Rows flip, so two VEE rails meet as 6 um. |
| VCC rail | Metal1, y = 23.46 to 26.46 um, full width | top edge |
| rail width W_R | 3.0 um | at most 2.43 mA in a rail against 3.0 mA allowed (section 5) |
| VBIAS track | Metal3, y = 3.36 to 5.46 um (2.1 um, five Metal3 pitches), edge to edge | joined by abutment. No cell puts VBIAS on a rail. |
| straps (block level) | TopMetal1 for VCC and VEE, one pair every 30.24 um (63 sites) | section 5 |

Each cell draws its rails wholly inside its own outline, so a cell is clean alone and in
every abutment (signoff run: drc and abutment pass on `itrim_latch`).

signoff does not judge these numbers, so `make template` (itrim/template.py, part of
`make test`) reads them from `magic/template.tcl` and checks every drawn layout, subcells
flattened:
- the outline (`FIXED_BBOX`) is a whole number of sites wide and 26.46 um high,
- Metal1 covers both rails and Metal3 the VBIAS track from edge to edge, each with its port
  label on exactly that shape (contacts count with the metals they carry, as the kit's Magic
  tech file gives them),
- every ptap1 tie lies under the VEE rail with its Activ at y = 1.2 um, adjacent ties are at
  most 10 um apart, and each edge is at most 5 um from the nearest tie, so that two abutted
  cells keep the 10 um in either flip,
- every Metal2 pin label is 0.21 um wide on a track centre, P and N on adjacent tracks.

All six drawn layouts pass, with ties at most 9.27 um apart (9.22 um in the latch and the
DFF's master, 9.105 um in its slave) and 1.0 um from each edge. The latch
with its middle tie removed fails at 18.44 um (tests/test_template.py, design review T1).

RE is placed 0.44 um from the cell's edge. At 0.2 um its pSD, EXTBlock and SalBlock came too
close to a neighbour's in abutment (pSD.b and EXTB.b), and at 0.36 um Sal.b still failed
(design review S9). With 0.44 um the abutment check passes (signoff run).

## 3. Devices and bands
1. There are two device bands. The npn13G2 origin (emitter centre) is placed at y = 5.33 um
   in the lower band (ring from 2.20 to 8.91 um) and at y = 15.00 um in the upper band (ring
   from 11.87 to 18.58 um). The lower band holds the clock pairs, tail sources and
   followers, and the upper band the data and hold pairs.
2. npn13G2 neighbours in a band stand 5.8 um apart, so that their substrate rings coincide.
   The DRC runs were clean at 5.8 um and at 7.2 um, and pSD.b failed at 6.7 and 6.72 um.
3. Substrate ties are ptap1 of 0.78 um square under the VEE rail, with Activ from
   y = 1.20 um, at most 10 um apart (`itrim_latch` has five, 9.22 um apart). The tie's Activ
   is 0.22 um below the lower ring's Activ. Act.b wants 0.21 um, and the tie's pSD (0.03 um
   beyond its Activ) then overlaps the ring's (0.2 um beyond its Activ). Other gaps were not
   tried.
4. A cell without a PMOS has no NWell. Where a PMOS is drawn (`itrim_rstconv`), NWell with
   ntap1 of at least 1 um (NBL.a) is tied to VCC.
5. Area (signoff run):
   - `itrim_latch` is 38.88 x 26.46 um = 1028.8 um2 (figure `itrim_latch.area_um2`), 19.6
     times the kit's sg13g2_dfrbp_1 (52.6 um2). Its wiring adds 65.4 fF (figure
     `itrim_latch.wiring_fF`).
   - `itrim_dff` is its master (38.88 um) and slave (47.52 um) side by side,
     86.40 x 26.46 um = 2286.1 um2 (figure `itrim_dff.area_um2`), 43.5 times sg13g2_dfrbp_1.
     That is over the plan's expected 20 to 40 times (architecture, section 5), which the
     plan records and does not bound. The slave's Nx = 2 followers and wider RF take the
     8.64 um beyond a latch.
   - `itrim_dff` adds no device and no tie of its own. The latches' rails, VBIAS track and
     ptap1 ties abut, and its own wiring is four Metal3 runs with Via2 onto the latches'
     Metal2 pin stripes (section 4).
6. Devices come from `devices/make_devices.py` (the kit's SG13_dev PCells) and are read by
   Magic as read-only cells. `itrim_latch` uses npn13G2_nx1, rppd_w4p5_l1p46 (RL, 99.8 ohm
   typ.), rppd_w2p8_l1p77 (RE, 189.0 ohm), rppd_w1p5_l9p66 (RF, 1.71 kohm) and ptap1_1x1.
   This gives a tail of 2.87 mA at tt and 2.79 mA at ss (signoff run, bench `dff`,
   `tail_ma`) and two followers of about 1.3 mA. The latch was resized in issue 8 from
   RL 153 ohm, RE 287 ohm and RF 2.28 kohm (a 2.0 mA tail) to meet the clock-to-Q of
   `itrim_dff` at ss (design review S1, doc/speed.md, section 5). At 3.63 V, 125 C the tail
   draws 3.19 mA, under npn13G2's 3.5 mA (ICMAX). That figure is an operating point of the
   extracted cell taken while sizing (tt models, RE then 189.4 ohm against the drawn
   189.0 ohm).
   `itrim_dff`'s latches are drawn by the latch's script as subcells (doc/speed.md,
   section 5, design review S2 and S10). Both have their hold pair XQ3 XQ4 at npn13G2_nx2,
   XQ3 1.85 um further right and the Q QN pins on tracks 61 and 62.
   - The master `itrim_latch_m` (cells/itrim_latch_m) has XQ6 an npn13G2_nx2 and no
     followers.
   - The slave `itrim_latch_s` (cells/itrim_latch_s) is 47.52 um wide. Its followers are
     npn13G2_nx2 at x = 28.1 and 35.75 um with RF rppd_w2p2_l9p5 (1.15 kohm), about 2.0 mA
     each at tt, and its RL is rppd_w5p4_l1p805 (item 7).
   - At 3.63 V, 125 C (tt models, operating point of the extracted DFF) the tails draw
     3.19 mA and the followers 2.41 and 2.15 mA.
7. RL is drawn 4.5 x 1.46 um (6.57 um2) because of signoff's lef check (design review S5).
   The check compares Magic's ANTENNAGATEAREA of Q and QN (11.1436 um2, two npn13G2 bases)
   with an area it counts on the net, which is the RL body. With RL at 3.5 x 1.08 um
   (3.78 um2) the check failed at that ratio, and it passed with the first RL (3 x 1.5 um,
   4.5 um2). Neither an rppd body nor an HBT base is a gate oxide, but the counting is
   signoff's and no check of our own stands in for it. The wider body has the same
   resistance, and its current density falls to 0.71 mA/um. The DFF's Q and QN carry two
   npn13G2_nx2 bases of its slave (21.6914 um2 in Magic's count), so the slave's RL is
   5.4 x 1.805 um (9.75 um2) for the same resistance (99.8 ohm typ.).
8. A device change is a change of the `use` line, because a patch cannot change a read-only
   device (design review D6). The planted fault `emitter_nx` (tests/faults/emitter_nx.patch)
   swaps XQ7 of `itrim_latch` to npn13G2_nx2, and the signoff run's faults check reports it
   caught by lvs. Note that the Nx = 2 device is 1.85 um wider and touches its neighbours'
   wiring, so LVS sees merged nets as well as the other size. A variant swap with no
   overlap was not tried.

## 4. Pins and wiring
1. Signal pins are Metal2 stripes 0.21 um wide (a 0.2 um Via1 area and 0.005 um each side),
   centred on x = (k + 0.5) x 0.48 um. A differential pair is P then N on adjacent tracks.
   Each stripe has at least 1.2 um clear of the VBIAS track, so Metal3 can reach it.

| cell | pins | tracks | y (um) |
|---|---|---|---|
| `itrim_latch` | D, DN | 12, 13 | 11.0 to 14.0 |
| `itrim_latch` | CK, CKN | 32, 33 | 4.04 to 6.9 |
| `itrim_latch` | Q, QN | 56, 57 | Q above the Q bus, 18.7 to 21.5. QN below the QN bus, 15.3 to 18.0. |
| `itrim_latch` | QE, QEN | 59, 60 | QE 13.2 to 15.2, QEN 10.0 to 12.0 |
| `itrim_dff` | D, DN (master latch) | 12, 13 | as the latch |
| `itrim_dff` | CK, CKN (slave latch) | 113, 114 | as the latch |
| `itrim_dff` | Q, QN (slave latch) | 142, 143 | as the latch |
| `itrim_dff` | QE, QEN (slave latch) | 147, 148 | QE 13.2 to 15.2, QEN 10.0 to 11.0 |

2. A latch is wired in Metal1 and Metal2, with Metal3 only in the VBIAS track and the via
   stack onto it. A cell made of latches (`itrim_dff`) joins them in Metal3 away from the
   track:
   - CK at y = 5.90 um and CKN at 6.55 um, each 0.3 um wide, 0.29 um above the track (M3.e
     wants 0.24 um beside a wide wire) and 0.35 um apart,
   - master Q to slave D at y = 21.0 um, then down,
   - master QN down, then to slave DN at y = 11.5 um.

   The LEF gives every shape that is not a pin as obstruction on its layer. A router
   therefore has Metal3 over a latch away from the track, and over a DFF away from these
   four runs as well.
3. A LEF pin is only the cell's labelled shapes (`magic/lef.tcl` writes with `-pinonly`):
   the signal's Metal2 stripe, each rail and the VBIAS track. The rest of a pin's net (its
   Metal1 wiring, the resistor heads) is obstruction. This was changed for the routed slice
   (design review P1). With every connected shape in the pins, the slice's routing run took
   8 min 16 s on one thread and was in pin access whenever its log was read. With the
   stripes alone, pin access took 2.9 s on one thread (runs of 2026-12-20, outside the
   repository). signoff's lef check passes on both forms.
4. `itrim_dff`'s slave clock stripes are boxed in on Metal3, by the CK and CKN runs above
   and the VBIAS track below, and the router reached them only by Metal2 jogs into the rail
   zone (design review P2). The two runs are therefore shapes of the CK and CKN pins as
   well (labels in `cells/itrim_dff/draw.tcl`). A router lands on a run with a Via3 from
   Metal4, since the run is 0.3 um wide for a 0.19 um cut. demo/route.tcl lands the clock
   pair there.
5. Current density inside the cell follows the SG13G2 Process Specification, section 2.15
   (Metal1 1 mA/um, Metal2 2 mA/um, Via1 0.4 mA a cut, rppd 1.2 mA/um). The worst currents
   are at 3.63 V, 125 C: the tail draws 3.19 mA (section 3, item 6) and each follower
   1.53 mA (the latch's 6.24 mA of the signoff run, less the tail, halved).

| path | worst DC current | drawn | limit |
|---|---|---|---|
| nt, ne, nd, nh, collector stubs, Q and QN buses | tail, 3.19 mA | Metal1 3.2 um, Metal2 1.6 um, nine Via1 cuts | 3.2 mA, 3.2 mA, 3.6 mA |
| emitter pads of the data and hold pairs down to nd and nh | 3.19 mA | Metal2 1.85 um, nine cuts | 3.7 mA, 3.6 mA |
| RE, and its upper head's Metal1 plate | 3.19 mA | rppd 2.8 um wide. The cuts' lowest row is over the head, so the plate carries at most 0.94 mA sideways each side, across 1.35 um. | 3.36 mA, 1.35 mA |
| RL, and RL to VCC | 3.19 mA | rppd 4.5 um wide, Metal1 4.46 um | 5.4 mA, 4.46 mA |
| follower collectors to VCC | 1.53 mA | Metal1 1.6 um | 1.6 mA |
| follower emitters to RF | 1.53 mA | Metal2 0.8 um, four cuts | 1.6 mA, 1.6 mA |
| RF | 1.53 mA | rppd 1.5 um wide | 1.8 mA |

`itrim_dff`'s latches at 3.63 V, 125 C (tt models, an operating point of the extracted DFF,
race repair run). Their tails carry 3.19 mA as the latch's, and the rows above hold for their
own wiring.

| path | worst DC current | drawn | limit |
|---|---|---|---|
| hold pair (Nx = 2) collector stubs, over the whole collector bar | 3.19 mA | Metal1 5.05 um, nine Via1 cuts | 5.05 mA, 3.6 mA |
| master's XQ6 (Nx = 2) collector, over the whole collector bar | 3.19 mA | Metal1 5.05 um | 5.05 mA |
| slave's follower collectors to VCC, over the whole collector bar | 2.41 mA | Metal1 4.0 um | 4.0 mA |
| slave's follower emitters to RF | 2.41 mA | Metal2 1.4 um, eight cuts | 2.8 mA, 3.2 mA |
| slave's RF | 2.41 mA | rppd 2.2 um wide | 2.64 mA |
| slave's RF head plate | 2.41 mA | The lower row of cuts stands over the head's contacts, so the plate carries the upper row's 1.21 mA down across 2.16 um. | 2.16 mA |
| slave's RL, and RL to VCC | 3.19 mA | rppd 5.4 um wide, Metal1 5.36 um | 6.48 mA, 5.36 mA |

## 5. Rail current and drop
The densest row of the demonstrator holds the 15 retiming `itrim_dff` side by side. One
latch draws 5.51 mA at tt, 4.87 mA at ss and 6.24 mA at 3.63 V, 125 C (signoff run,
`itrim_latch_i_ma`), and it is 38.88 um wide. A DFF draws 9.998, 8.585 and 10.951 mA
(`itrim_dff_i_ma`, race repair run, its master has no followers) over 86.40 um, which is
0.127 mA/um at 3.63 V, 125 C. The latch therefore sets the row current, i = 6.24 mA / 38.88 um =
0.161 mA/um.

1. Rails. TopMetal1 straps every P feed both rails from above, and a rail beside a strap
   carries i P / 2. With P = 30.24 um that is 0.161 x 15.12 = 2.43 mA, against
   3.0 um x 1 mA/um = 3.0 mA (81 %). The longest strap pitch is 2 x 3.0 / 0.161 = 37.4 um.
   The issue-6 latch (4.51 mA) allowed 51.7 um, and the routed slice had P = 40.32 um. With
   the resized latch that pitch would put 3.24 mA in the rail, so the slice now has
   P = 30.24 um (item 6, design review S8).
2. Via stacks. Each strap feeds i P = 4.9 mA into each rail, which needs at least 13 cuts of
   each via layer from Metal1 to TopMetal1 (0.4 mA a cut). The TopVia1 figure is to be read
   from the Process Specification at step 7.
3. VEE drop. Metal1 is 0.135 ohm/sq, so R' = 0.135 / 3.0 = 0.045 ohm/um. Over the half
   pitch L = 15.12 um, fed from the strap, the drop is i R' L^2 / 2 =
   0.161e-3 x 0.045 x 228.6 / 2 = 0.83 mV.
4. VBIAS drop. The track carries the tails' base current, 2.79 mA (signoff run, bench
   `dff`, `tail_ma` at ss) / 150 (current gain at ss, design review) = 18.6 uA a latch or
   0.48 uA/um of row. Metal3 is 0.103 ohm/sq, so a 2.1 um track has R' = 0.049 ohm/um. With
   a bias cell every 250 um, feeding a 250 um run from one end, the drop is
   0.48e-6 x 0.049 x 250^2 / 2 = 0.73 mV.
5. VBIAS drop plus VEE drop is 1.56 mV, under the 5 mV budget (architecture, section 5,
   design review D9). This is a calculation and is to be measured on the demonstrator
   (step 9). The plan's section 5 gives the base current as about 0.1 mA/um of row, but its
   own example (17 mV over 500 um of 0.5 um track) implies about 0.66 uA/um, and this
   page's figure is 0.48 uA/um.
6. As built in the routed slice (`demo/route.tcl`, `make demo`):
   - TopMetal1 straps are 2.2 um wide, VEE centred 10.08 um + k 30.24 um from the core's
     left edge and VCC 15.12 um further, running from the die's bottom edge to its top edge.
   - pdngen draws the Metal1 rails along the row edges 6.0 um wide. Where rows meet they
     cover the two cells' 3.0 um rails, and at the block's outer edges they reach 3.0 um
     past the row.
   - Each strap-rail crossing (2.2 x 6.0 um) has 12 x 4 = 48 cuts of each of Via1 to Via4
     (0.4 mA a cut, 19 mA) and 6 x 2 = 12 TopVia1 cuts (1.4 mA a cut in the technology
     LEF, 16.8 mA). That is against 4.9 mA a rail (item 2) and 9.7 mA where two rows share
     the rail.
   - Each row's VBIAS track is driven by its own `itrim_bias` at the row's left end and
     needs no wire, because the abutting cells' tracks join (doc/demo.md, section "Bias").

## 6. Headroom per stack level
The table gives the highest VCE of each kind of device over the fifteen DC states (each an
operating point) and the transient (the states' edges and 20 periods of a 40 GHz clock), on
the extracted netlists (signoff run, in V). Each cell is judged both as the cell under test
and as its slave copy. The bar is 1.4 V (npn13G2 BVCEO minimum). No emitter-base junction is
reversed at any point in either cell (`veb_rev_max_v` = 0).

`itrim_latch`:

| stack level | device | tt | ss | 3.63 V, -40 C (tt / ss models) | 3.63 V, 125 C (tt / ss models) |
|---|---|---|---|---|---|
| N0 to N1 | data pair | 1.0763 | 0.9979 | 1.1222 / 1.1333 | 1.0110 / 1.0170 |
| N0 to N1 | hold pair | 1.0004 | 0.9325 | 1.0440 / 1.0648 | 0.9300 / 0.9421 |
| N0 to L2 | follower | 1.2130 | 1.1178 | 1.2660 / 1.2720 | 1.1571 / 1.1568 |
| N1 to N2 | clock pair | 1.2441 | 1.1335 | 1.3130 / 1.3160 | 1.1473 / 1.1548 |
| N2 to RE | tail source | 0.8984 | 0.6979 | 1.1443 / 1.1178 | 1.3254 / 1.3045 |
| all | highest | 1.2441 | 1.1335 | 1.3160 | 1.3254 |
| | headroom to 1.4 V | 0.156 | 0.267 | 0.084 | 0.075 |

`itrim_dff` (both latches of the cell under test and of its slave copy, race repair run):

| stack level | device | tt | ss | 3.63 V, -40 C (tt / ss models) | 3.63 V, 125 C (tt / ss models) |
|---|---|---|---|---|---|
| N0 to N1 | data pair | 1.0677 | 0.9909 | 1.1171 / 1.1269 | 0.9942 / 0.9932 |
| N0 to N1 | hold pair | 0.9229 | 0.8531 | 0.9693 / 0.9834 | 0.8483 / 0.8568 |
| N0 to L2 | follower | 1.1892 | 1.0946 | 1.2346 / 1.2427 | 1.1301 / 1.1329 |
| N1 to N2 | clock pair | 1.2332 | 1.1315 | 1.2983 / 1.3103 | 1.1497 / 1.1612 |
| N2 to RE | tail source | 0.9514 | 0.7630 | 1.1982 / 1.1737 | 1.3844 / 1.3722 |
| all | highest | 1.2332 | 1.1315 | 1.3103 | 1.3844 |
| | headroom to 1.4 V | 0.167 | 0.269 | 0.090 | 0.016 |

`itrim_bias` (the bench's one bias cell, over every state and transient of both cells; its
levels are in doc/bias.md):

| device | tt | ss | 3.63 V, -40 C (tt / ss models) | 3.63 V, 125 C (tt / ss models) |
|---|---|---|---|---|
| highest of its 11 HBTs | 0.9569 | 0.9509 | 1.2120 / 1.1831 | 1.4061 / 1.3885 |
| headroom to 1.4 V | 0.443 | 0.449 | 0.188 | -0.006 |

At 3.63 V and 125 C with typical models the bias cell's helper XQH is 6 mV over the bar in
the switching case, and the stretch row `vce_max_stress` misses (design review V9). Its DC
value there is 1.39 to 1.40 V. With the 1.5 V source of earlier issues the DFF master's tail
there was 1.3709 V, and it is 1.3844 V now.

The DFF's tail figure at 3.63 V, 125 C is its master's. The master's XQ6 (Nx = 2) holds with
a VBE about VT ln 2 lower than the latch's, so its tail's collector stands that much higher
(1.3844 V against the latch's 1.3254 V). With XQ6 at Nx = 4 it reached 1.4199 V, over the
bar (a signoff run of 2026-12-20 during issue 8, with VBIAS from a 1.5 V source). The choice of Nx is given in
doc/speed.md, section 5 (design review S2).

Supply current and swing (Q - QN) at the operating point of state 5 (D = 1 after a rising
clock edge, signoff run):

| cell | tt | ss | 3.63 V, 125 C (tt models) |
|---|---|---|---|
| `itrim_latch` | 5.649 mA, 298.6 mV | 4.790 mA, 287.3 mV | 6.217 mA |
| `itrim_dff` (race repair run) | 9.998 mA, 297.7 mV | 8.585 mA, 285.4 mV | 10.951 mA |

DC levels of `itrim_dff` (race repair run, the first run of bench `toggle`, Q after a rising
clock edge with D = 1), against the `levels` of signoff/itrim.toml:

| level | tt | ss | bound |
|---|---|---|---|
| DC swing of Q | 298.5 mV | 286.4 mV | |
| Q low | about vdd - 0.299 V, 49 mV below the bound | about vdd - 0.286 V, 36 mV below | vdd - 0.25 V |
| QE high | 2.4195 V, 50 mV above the bound | 2.1636 V, 124 mV above | vdd - 0.93 V |
| issue-6 cells (dc run): swing, QE high | 304 mV, 2.4172 V | 321 mV, 2.1630 V | |

The bench's present form (operating points, then one transient) replaced the earlier form
because of run time (design review E4). `signoff sim signoff/itrim.toml headroom --corner tt`
(three corner points) took 566 s of CPU for `itrim_latch` alone in the earlier form (189 s a
point), and 190 s for `itrim_latch` and `itrim_dff` together in the present form (63 s a
point). Compared with the earlier form:
- State 2 (D = 0, CK = 1) of the latch has its highest VCE at 1.1774 V as an operating
  point and at 1.1776 V at the end of a 20 ns hold in a transient
  (tests/test_headroom_bench.py, schematic netlist, tt, with the same figures on the
  extracted netlist).
- Between the earlier signoff run and the issue-6 signoff run, on the same cells, the
  latch's highest VCE moved by at most 1.3 mV at every corner point (tt 1.2667 to
  1.2679 V, 3.63 V and -40 C 1.3367 to 1.3380 V, 3.63 V and 125 C 1.3251 to 1.3252 V).
- The data pair's figures moved by up to 37 mV either way (tt 1.0611 to 1.0518 V, 3.63 V
  and 125 C with tt models 0.9572 to 0.9945 V). They are set at switching edges, and the
  two forms drive different edge sequences. They stay 0.30 V or more under the bar.

Hand check of the tail source (tests/test_headroom_bench.py, tt, schematic netlist):
VCE = VCC - VBE(follower) - VBE(clock pair) - (VBIAS - VBE(tail)). The clock pair's and the
tail's VBE carry the same current and cancel, which leaves VCC - VBE(follower) - VBIAS,
about 3.3 - 0.9 - 1.53 = 0.87 V, with VBIAS read from the same run. The bench agrees within
the test's 40 mV.

## 7. Reset level (`itrim_dffr`, not drawn yet)
The reset device sits beside the clock pair on the clock pair's tail node, with the clock's
L2 high lowered 0.2 V. The study `benches/reset_share.tcl` (DC, three npn13G2 on one tail,
2026-12-19) sets R low at the level of a 0.3 V L2 swing (VCC - VBE - 0.3 V). The released R
device then takes 62.3 % of the tail at the clock crossing at tt and 54.6 % at ss. The
exponential law alone gives 77.8 %, which is the 78 % of the second plan review's case
(design review R1).

Rules for `itrim_dffr`, in priority order:
1. R low (released) must be at least 4.6 VT below the clock's crossing level (118 mV at
   25 C, 158 mV at 125 C). The released share is then 1.1 % (tt) and 1.2 % (ss).
2. R high (active) is at L2 high, VCC - VBE, 0.2 V above clock high. The clock pair then
   keeps 0.3 % (tt) and 1.9 % (ss) of the tail. R high only 4.6 VT above clock high leaves
   it 5.2 %.
3. R therefore swings about 0.47 V (tt) to 0.51 V (ss), and `itrim_sync2`'s 0.3 V output
   must reach R through a driver with that swing (`itrim_rstconv` or a follower stage), not
   directly.

## 8. Pitfalls of the build and the headroom bench
- Magic file lock (design review B1). With `make -j4`, two Magic runs that load the same
  `.mag` (the latch's views, and the DFF's views, which load the latch too) met Magic's file
  lock. The second opened the cell read-only and stopped with "could not load".
  magic/common.tcl turns locking off, as its scripts only read. `make -j4 views` then built
  both cells.
- DC sweep of the states (design review B2). A sweep in which each point starts from the one
  before loses stored values. Where one latch flips, ngspice falls back to gmin stepping,
  which forgets what every other latch stored. At tt (extracted netlists) the latch's slave
  copy came out in the wrong state in 5 of the 15 states, and the DFF under test in 4. The
  bench does not use a sweep.
- `.nodeset` does not keep a stored value either (design review B3). Seeded with every net
  from the transient, the slave latch in hold came out in its other state (tt models,
  3.63 V, 125 C, state 2). The bench therefore holds the storage nodes with `.ic` for the
  operating point and releases them in a 50 ps transient. `itrim/opstates.py` fails the
  bench where a node ends more than half the swing from the transient's sample. This is
  covered by tests/test_headroom_bench.py (the states that the operating points reach,
  against models of a latch and a DFF, for both cells) and tests/test_opstates.py.
- Only the storage nodes decide (design review S6). The state check first compared every
  node that the figures read. The master's data-pair emitter node floats while the master
  holds, and it failed the check at 3.63 V, -40 C (3.0106 V in the operating point against
  2.8459 V in the unsettled transient) with no state lost. `itrim/opstates.py check --hold`
  now compares only the storage nodes (the cross-coupled pairs' collectors), and
  tests/test_opstates.py has the case. The stretch row is measured at all four points
  (signoff run).
- A command bench sees only the named cells (design review B4). `signoff` hands a `command`
  bench the netlists of the cells that its `cell` key names, and no others. With
  `cell = "itrim_dff"` the latch was not judged. The bench entry names every cell of the
  library, and tests/test_config.py holds the two lists equal.
- Start of the switching case (design review B5). The switching case starts from the
  transient's own operating point and runs 20 periods. In the earlier form it ran 80
  periods after 120 ns of DC states. The change moved the latch's highest VCE at tt from
  1.2667 V to 1.2679 V (section 6).
