# Itrim cell template

The numbers every Itrim row cell keeps (architecture, section 3.4, requirement 1). The Magic
scripts read them from `magic/template.tcl`; the site LEF (`lef/itrim_site.lef`) is written
from the same file by `magic/site.tcl`. Runs named below:

- **signoff run**: `signoff run signoff/itrim.toml` of 2026-12-19 (issue 6), bench `headroom`
  (benches/headroom.tcl, full mode: each DC state an operating point held in its stored
  state, then a transient of the states and of 20 periods of a 40 GHz clock) on the netlists
  of `signoff extract` (Magic, with parasitic capacitance) of `itrim_latch` and
  `itrim_dff`; one folder a corner point under `build/signoff/itrim/spec/headroom/`.
- **earlier signoff run**: the same on `itrim_latch` alone with the bench's earlier form
  (six DC states held 20 ns each in a transient, then 2 ns at 40 GHz), 2026-12-19.
- **dc run**: that earlier bench with `ITRIM_HEADROOM_MODE=dc` (the first state, D = 1,
  CK = 1, held 20 ns) on the latch's extracted netlist, at the same corner headers.
- **DRC runs**: the kit's KLayout deck (`run_drc.py`, flat mode, density rules off) on test
  cells, and signoff's drc and abutment checks on `itrim_latch`.

## 1. Supply and corners
1. VCC = 3.3 V, VEE = 0 V. VEE is also the substrate and the VSS of the kit's 1.2 V cells.
2. Why 3.3 V: the stack is two levels deep (data or hold pair on the clock pair on the tail).
   The tail source's VCE moves one for one with the supply (its collector sits two VBE under
   VCC, its emitter is set by VBIAS). At ss (2.97 V, 125 C) it keeps 0.674 V (signoff run),
   clear of saturation; at 3.63 V, 125 C it reaches 1.3252 V, 75 mV under the 1.4 V bar
   (1.3251 V in the earlier signoff run). A
   supply 0.3 V lower would leave it about 0.37 V at ss; one 0.1 V higher would put it about
   1.43 V at its upper limit, over the bar. The clock pair, the highest device at 25 C and
   -40 C (1.3380 V at 3.63 V, -40 C), depends on temperature more than on the supply.
3. Corners are the locked ones: tt (typical, 3.3 V, 25 C) and ss (hbt, res, cap wcs, MOS ss,
   2.97 V, 125 C); the stretch row `vce_max_stress` adds 3.63 V at -40 C and 125 C.

## 2. Site, rails, bias track
| item | value | reason |
|---|---|---|
| site `itrim_site` | 0.48 x 26.46 um, SYMMETRY Y | one Metal2 pitch wide; 7 kit rows (7 x 3.78 um) and 63 Metal1 pitches (0.42 um) high |
| VEE rail | Metal1, y = 0 to 3.0 um, full width | bottom edge; rows flip, so two VEE rails meet as 6 um |
| VCC rail | Metal1, y = 23.46 to 26.46 um, full width | top edge |
| rail width W_R | 3.0 um | section 5 below: 2.34 mA at most in a rail, 3.0 mA allowed |
| VBIAS track | Metal3, y = 3.36 to 5.46 um (2.1 um, five Metal3 pitches), edge to edge | abutment joins it; no cell puts VBIAS on a rail |
| straps (block level) | TopMetal1 for VCC and VEE, one pair every 40.32 um (84 sites) | section 5 below |

Each cell draws its rails wholly inside its own outline, so a cell is clean alone and in
every abutment (signoff run: drc and abutment pass on `itrim_latch`).

## 3. Devices and bands
1. Two device bands. The npn13G2 origin (emitter centre) sits at y = 5.33 um in the lower band
   (ring from 2.20 to 8.91 um) and at y = 15.00 um in the upper band (ring from 11.87 to
   18.58 um). The lower band holds the clock pairs, tail sources and followers; the upper
   band the data and hold pairs.
2. npn13G2 neighbours in a band stand 5.8 um apart, so that their substrate rings coincide
   (DRC run: clean at 5.8 um and at 7.2 um; pSD.b fails at 6.7 and 6.72 um).
3. Substrate ties: ptap1 of 0.78 um square under the VEE rail, Activ from y = 1.20 um, at most
   10 um apart (`itrim_latch`: five, 9.22 um apart). The tie's Activ is 0.22 um below the
   lower ring's Activ: Act.b wants 0.21 um, and the tie's pSD (0.03 um beyond its Activ)
   then overlaps the ring's (0.2 um beyond its Activ). Other gaps were not tried.
4. No NWell in a cell without a PMOS. Where a PMOS is drawn (`itrim_rstconv`), NWell with
   ntap1 of at least 1 um (NBL.a) tied to VCC.
5. Area: `itrim_latch` is 38.88 x 26.46 um = 1028.8 um2 (signoff run, figure
   `itrim_latch.area_um2`), 19.6 times the kit's sg13g2_dfrbp_1 (52.6 um2); its wiring
   adds 61.8 fF (earlier signoff run, figure `itrim_latch.wiring_fF`). `itrim_dff` is two
   latches side by side, 77.76 x 26.46 um = 2057.5 um2 (signoff run, figure
   `itrim_dff.area_um2`), 39.1 times sg13g2_dfrbp_1, inside the plan's 20 to 40 times
   (architecture, section 5). It adds no device and no tie of its own: the latches'
   rails, VBIAS track and ptap1 ties abut, and its own wiring is four Metal3 runs with
   Via2 onto the latches' Metal2 pin stripes (section 4).
6. Devices come from `devices/make_devices.py` (the kit's SG13_dev PCells), read by Magic
   as read-only cells; `itrim_latch` uses npn13G2_nx1, rppd_w3_l1p5 (RL), rppd_w2p5_l2p5
   (RE), rppd_w1p5_l13 (RF) and ptap1_1x1.

## 4. Pins and wiring
1. Signal pins: Metal2 stripes 0.21 um wide (a 0.2 um Via1 area and 0.005 um each side),
   centred on x = (k + 0.5) x 0.48 um. A differential pair is P then N on adjacent tracks.
   Each stripe has at least 1.2 um clear of the VBIAS track, so Metal3 reaches it.
   `itrim_latch`: D, DN tracks 12, 13 (y 11.0 to 14.0); CK, CKN 32, 33 (y 4.04 to 6.9);
   Q, QN 56, 57 (Q above the Q bus, y 18.6 to 21.5; QN below the QN bus, 15.3 to 18.2);
   QE, QEN 59, 60 (QE 13.2 to 15.2; QEN 10.0 to 12.0).
   `itrim_dff`: the master latch's D, DN (tracks 12, 13) and the slave latch's CK, CKN,
   Q, QN, QE, QEN (tracks 113, 114, 137, 138, 140, 141), at the latch's heights.
2. A latch's wiring uses Metal1 and Metal2; Metal3 only in the VBIAS track and the via stack
   onto it. A cell made of latches (`itrim_dff`) joins them in Metal3 away from the track:
   CK at y = 5.90 um and CKN at 6.55 um, each 0.3 um wide, 0.29 um above the track (M3.e
   wants 0.24 um beside a wide wire) and 0.35 um apart; master Q to slave D at y = 21.0 um
   then down; master QN down, then to slave DN at y = 11.5 um. The LEF gives every shape
   that is not a pin as obstruction on its layer, so a router has Metal3 over a latch away
   from the track, and over a DFF away from these four runs as well.
3. A LEF pin is only the cell's labelled shapes (`magic/lef.tcl` writes with `-pinonly`):
   the signal's Metal2 stripe, each rail, the VBIAS track. The rest of a pin's net (its
   Metal1 wiring, the resistor heads) is obstruction. Changed for the routed slice (issue
   "the routed block"): with every connected shape in the pins, the slice's routing run
   took 8 min 16 s on one thread, and its log stood in pin access each time it was read;
   with the stripes alone, pin access took 2.9 s on one thread (runs of 2026-12-20, outside
   the repository). signoff's lef check passes on both forms.
4. `itrim_dff`'s slave clock stripes are boxed in on Metal3, by the CK and CKN runs above
   and the VBIAS track below, so the two runs are shapes of the CK and CKN pins as well
   (labels in `cells/itrim_dff/draw.tcl`). A router lands on a run with a Via3 from
   Metal4: the run is 0.3 um wide for a 0.19 um cut. demo/route.tcl lands the clock pair
   there.
5. Current density inside the cell (SG13G2 Process Specification, section 2.15: Metal1
   1 mA/um, Metal2 2 mA/um, Via1 0.4 mA a cut):

| path | worst DC current | drawn | its limit |
|---|---|---|---|
| nt, ne, nd, nh, collector stubs, Q and QN buses | tail, 2.2 mA (338 mV swing over RL, 155 ohm at 125 C; signoff run, 3.63 V, 125 C) | Metal1 2.3 to 2.4 um; Metal2 1.2 um; six Via1 cuts | 2.3 mA; 2.4 mA; 2.4 mA |
| emitter pads of the data and hold pairs down to nd and nh | 2.2 mA | Metal2 1.85 um; six cuts | 3.7 mA; 2.4 mA |
| follower collectors to VCC | 1.2 mA (QE 2.82 V over RF, 2.3 kohm; dc run, 3.63 V, 125 C) | Metal1 1.4 um | 1.4 mA |
| follower emitters to RF | 1.2 mA | Metal2 0.7 um; four cuts | 1.4 mA; 1.6 mA |
| RL to VCC | 2.2 mA | Metal1 2.96 um | 2.96 mA |

## 5. Rail current and drop
Densest row of the demonstrator: the 15 retiming `itrim_dff`, two `itrim_latch` each, side by
side. One latch draws 3.99 mA at tt, 3.52 mA at ss and 4.51 mA at 3.63 V, 125 C (signoff run,
`itrim_latch_i_ma`; the earlier signoff run's `i_dut_ma` gave the same); it is 38.88 um wide.
A DFF draws twice that (`itrim_dff_i_ma`: 7.99, 7.08 and 9.03 mA) over twice the width.
Row current: i = 4.51 mA / 38.88 um = 0.116 mA/um.

1. Rails. TopMetal1 straps every P feed both rails from above; a rail beside a strap carries
   i P / 2. With P = 40.32 um: 0.116 x 20.16 = 2.34 mA, against 3.0 um x 1 mA/um = 3.0 mA
   (78 %). The longest strap pitch is 2 x 3.0 / 0.116 = 51.7 um.
2. Via stacks. Each strap feeds i P = 4.7 mA into each rail: at least 12 cuts of each via
   layer from Metal1 to TopMetal1 (0.4 mA a cut), for example a 3 x 4 array over the 3 um
   rail. The TopVia1 figure is to be read from the Process Specification at step 7.
3. VEE drop. Metal1, 0.135 ohm/sq: R' = 0.135 / 3.0 = 0.045 ohm/um. Over the half pitch
   L = 20.16 um, fed from the strap: i R' L^2 / 2 = 0.116e-3 x 0.045 x 406.4 / 2 = 1.06 mV.
4. VBIAS drop. The track carries the tails' base current: 2.2 mA / 150 (current gain at ss,
   design review) = 15 uA a latch, 0.38 uA/um of row. Metal3, 0.103 ohm/sq, 2.1 um wide:
   R' = 0.049 ohm/um. A bias cell every 250 um, feeding a 250 um run from one end:
   0.38e-6 x 0.049 x 250^2 / 2 = 0.58 mV.
5. VBIAS drop plus VEE drop: 1.64 mV, under the 5 mV budget (architecture section 5, review
   D9). The plan's section 5 gives the base current as about 0.1 mA/um of row; its own
   example (17 mV over 500 um of 0.5 um track) implies about 0.66 uA/um, and this page's
   figure is 0.38 uA/um.
6. As built in the routed slice (`demo/route.tcl`, `make demo`): TopMetal1 straps 2.2 um
   wide, VEE centred 10.08 um + k 40.32 um from the core's left edge and VCC 20.16 um
   further, from the die's bottom edge to its top edge. pdngen draws the Metal1 rails along
   the row edges 6.0 um wide: where rows meet they cover the two cells' 3.0 um rails, and
   at the block's outer edges they reach 3.0 um past the row. Each strap-rail crossing
   (2.2 x 6.0 um) has 12 x 4 = 48 cuts of each of Via1 to Via4 (0.4 mA a cut: 19 mA) and
   6 x 2 = 12 TopVia1 cuts (the technology LEF gives 1.4 mA a cut: 16.8 mA), against
   4.7 mA a rail (item 2) and 9.4 mA where two rows share the rail. The VBIAS tracks of the rows are joined by one Metal4 strap, 1.0 um
   wide, with 2 x 4 Via3 on each track.

## 6. Headroom per stack level
Highest VCE of each kind of device, over the fifteen DC states (each an operating point) and
the transient (the states' edges and 20 periods of a 40 GHz clock), on the extracted
netlists (signoff run; V). Each cell is judged as the cell under test and as its slave copy.
The bar is 1.4 V (npn13G2 BVCEO minimum); no emitter-base junction is ever reversed
(`veb_rev_max_v` = 0 at every point, both cells).

`itrim_latch`:

| stack level | device | tt | ss | 3.63 V, -40 C (tt / ss models) | 3.63 V, 125 C (tt / ss models) |
|---|---|---|---|---|---|
| N0 to N1 | data pair | 1.0518 | 0.9934 | 1.0895 / 1.1037 | 0.9945 / 1.0042 |
| N0 to N1 | hold pair | 0.9631 | 0.9019 | 1.0053 / 1.0179 | 0.8951 / 0.9064 |
| N0 to L2 | follower | 1.2071 | 1.1370 | 1.2462 / 1.2443 | 1.1666 / 1.1618 |
| N1 to N2 | clock pair | 1.2679 | 1.1548 | 1.3380 / 1.3378 | 1.1732 / 1.1773 |
| N2 to RE | tail source | 0.9325 | 0.6740 | 1.2033 / 1.1925 | 1.3252 / 1.3111 |
| all | highest | 1.2679 | 1.1548 | 1.3380 | 1.3252 |
| | headroom to 1.4 V | 0.132 | 0.245 | 0.062 | 0.075 |

`itrim_dff` (both latches of the cell under test and of its slave copy):

| stack level | device | tt | ss | 3.63 V, -40 C (tt / ss models) | 3.63 V, 125 C (tt / ss models) |
|---|---|---|---|---|---|
| N0 to N1 | data pair | 1.0580 | 0.9862 | 1.1028 / 1.1041 | 0.9982 / 1.0005 |
| N0 to N1 | hold pair | 0.9481 | 0.8893 | 0.9910 / 1.0037 | 0.8827 / 0.8932 |
| N0 to L2 | follower | 1.1973 | 1.1318 | 1.2392 / 1.2371 | 1.1593 / 1.1591 |
| N1 to N2 | clock pair | 1.2282 | 1.1243 | 1.3003 / 1.3053 | 1.1419 / 1.1508 |
| N2 to RE | tail source | 0.9169 | 0.6671 | 1.1899 / 1.1815 | 1.3103 / 1.2995 |
| all | highest | 1.2282 | 1.1318 | 1.3053 | 1.3103 |
| | headroom to 1.4 V | 0.172 | 0.268 | 0.095 | 0.090 |

Supply current and swing (Q - QN) at the operating point of state 5 (D = 1 after a rising
clock edge; signoff run): `itrim_latch` 3.987 mA and 304.5 mV at tt, 3.523 mA and 321.1 mV at
ss, 4.506 mA at 3.63 V, 125 C (tt models); `itrim_dff` 7.985 mA and 303.9 mV at tt,
7.079 mA and 319.6 mV at ss, 9.035 mA at 3.63 V, 125 C.

How the operating points compare with the earlier form: state 2 (D = 0, CK = 1) of the
latch, highest VCE 1.1774 V as an operating point and 1.1776 V at the end of a 20 ns hold in a
transient (tests/test_headroom_bench.py, schematic netlist, tt; the same figures on the
extracted netlist). Against the earlier signoff run, the latch's highest VCE moved by at most
1.3 mV at every corner point (tt 1.2667 to 1.2679 V, 3.63 V and -40 C 1.3367 to 1.3380 V,
3.63 V and 125 C 1.3251 to 1.3252 V). The data pair's figures moved by up to 37 mV either
way (tt 1.0611 to 1.0518 V; 3.63 V, 125 C, tt models 0.9572 to 0.9945 V): they are set at
switching edges, and the two forms drive different edge sequences; they stay 0.30 V or more
under the bar.

DC levels of `itrim_latch` (dc run, V): tt Q high 3.2997, low 2.9952 (swing 304 mV),
QE high 2.4172, low 2.1226; ss Q high 2.9688, low 2.6476 (321 mV), QE high 2.1630,
low 1.8548. The `levels` of signoff/itrim.toml lie 47 mV or more inside these at both corners.

Hand check of the tail source (tests/test_headroom_bench.py, tt): VCE = VCC - VBE(follower,
1 mA) - VBE(clock pair, 2 mA) - (VBIAS - VBE(tail, 2 mA)) = 3.3 - 0.894 - 0.912 - 0.588 =
0.906 V, against 0.917 V from the bench on the schematic netlist.

## 7. Reset level (`itrim_dffr`, not drawn yet)
The reset device sits beside the clock pair on the clock pair's tail node, with the clock's
L2 high lowered 0.2 V. Study `benches/reset_share.tcl` (DC, three npn13G2 on one tail,
2026-12-19): with R low at the level of a 0.3 V L2 swing (VCC - VBE - 0.3 V), the released R
device takes 62.3 % of the tail at the clock crossing at tt and 54.6 % at ss. Rules for
`itrim_dffr`, in priority order:
1. R low (released) at least 4.6 VT below the clock's crossing level (118 mV at 25 C,
   158 mV at 125 C): the released share is then 1.1 % (tt) and 1.2 % (ss).
2. R high (active) at L2 high, VCC - VBE, 0.2 V above clock high: the clock pair then keeps
   0.3 % (tt) and 1.9 % of the tail (ss). R high only 4.6 VT above clock high leaves it 5.2 %.
3. So R swings about 0.47 V (tt) to 0.51 V (ss), and `itrim_sync2`'s 0.3 V output reaches R
   through a driver with that swing (`itrim_rstconv` or a follower stage), not directly.
