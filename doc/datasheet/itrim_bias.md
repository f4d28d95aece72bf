# itrim_bias

Tail-current bias cell. It drives the VBIAS track of a row, so that every npn13G2 tail
source on the track (Nx = 1 with the latch's 189 ohm rppd RE) carries about 3.0 mA at tt,
and it sources the tails' base current. The tail current times the cells' rppd load (their
swing) moves little with supply, temperature and the resistor corner. The circuit, its
levels and the choices behind it are in doc/bias.md. The cell is 57.6 x 26.46 um on the
Itrim template (120 sites).

## Pins

| pin | direction | what it carries |
|---|---|---|
| VBIAS | output | tail bias, about 1.53 V (tt) and 1.48 V (ss) above VEE, the Metal3 track |
| VCC, VEE | supply | 3.3 V (tt), 2.97 V (ss), 0 V |

The level and bound columns of the logic cells' pin tables do not apply, because VBIAS is
an analog node and the cell has no logic. signoff's logic check is replaced by the rows
below (the cell's `bench = "bias"` in signoff/itrim.toml).

## Figures

Every figure is taken on the netlist of `signoff extract` and is a row of
`signoff/datasheet.toml`, so each `make test` checks it against a fresh ngspice run. A
"standard tail" is the latch's own tail (npn13G2 Nx = 1 on VBIAS, RE to VEE), its collector
held at vdd - 1.85 V where the latch's clock pair puts it. Unless a row says otherwise, the
cell feeds 7 standard tails, the tails of a 250 um run of latches (250 / 38.88 um = 6.4,
rounded up).

| figure | signoff figure | corner | value | tolerance | run |
|---|---|---|---|---|---|
| tail current, standard tail | `bias.tail_ma` | tt | 3.0123 mA | 3 % | bias run |
| tail current, standard tail | `bias.tail_ma` | ss | 2.6875 mA | 3 % | bias run |
| VBIAS | `bias.vbias_v` | tt | 1.5336 V | 2 % | bias run |
| VBIAS | `bias.vbias_v` | ss | 1.4762 V | 2 % | bias run |
| Nx = 2 tail (RE / 2) over twice the Nx = 1 tail | `bias.tail_nx2_ratio` | tt | 1.0022 | 1 % | bias run |
| Nx = 2 tail (RE / 2) over twice the Nx = 1 tail | `bias.tail_nx2_ratio` | ss | 1.001 | 1 % | bias run |
| Nx = 4 tail (RE / 4) over four times the Nx = 1 tail | `bias.tail_nx4_ratio` | tt | 1.0046 | 1 % | bias run |
| Nx = 4 tail (RE / 4) over four times the Nx = 1 tail | `bias.tail_nx4_ratio` | ss | 1.0022 | 1 % | bias run |
| base current sourced into 7 tails | `bias.ibase_ua` | tt | 55.746 uA | 10 % | bias run |
| base current sourced into 7 tails | `bias.ibase_ua` | ss | 140.76 uA | 10 % | bias run |
| VBIAS fall from 1 to 7 tails | `bias.vbias_load_mv` | tt | 0.322 mV | 30 % | bias run |
| VBIAS fall from 1 to 7 tails | `bias.vbias_load_mv` | ss | 1.699 mV | 30 % | bias run |
| lowest tail current, 2.97 to 3.63 V by -40 to 125 C | `bias.tail_min_ma` | tt | 2.8866 mA | 3 % | bias run |
| lowest tail current, 2.97 to 3.63 V by -40 to 125 C | `bias.tail_min_ma` | ss | 2.6289 mA | 3 % | bias run |
| highest tail current, 2.97 to 3.63 V by -40 to 125 C | `bias.tail_max_ma` | tt | 3.1692 mA | 3 % | bias run |
| highest tail current, 2.97 to 3.63 V by -40 to 125 C | `bias.tail_max_ma` | ss | 2.8342 mA | 3 % | bias run |
| largest tail change over supply at the corner's temperature | `bias.tail_supply_pct` | tt | 1.983 % | 30 % | bias run |
| largest tail change over supply at the corner's temperature | `bias.tail_supply_pct` | ss | 5.46 % | 30 % | bias run |
| largest tail change over temperature at the corner's supply | `bias.tail_temp_pct` | tt | 2.827 % | 30 % | bias run |
| largest tail change over temperature at the corner's supply | `bias.tail_temp_pct` | ss | 2.179 % | 30 % | bias run |
| tail spread over the 9 points, of the corner's own | `bias.tail_spread_pct` | tt | 9.381 % | 20 % | bias run |
| tail spread over the 9 points, of the corner's own | `bias.tail_spread_pct` | ss | 7.64 % | 20 % | bias run |
| swing of an `itrim_latch` on this VBIAS, DC | `bias.swing_mv` | tt | 298.39 mV | 5 % | bias run |
| swing of an `itrim_latch` on this VBIAS, DC | `bias.swing_mv` | ss | 286.08 mV | 5 % | bias run |
| latch swing spread over the 9 points, of the corner's own | `bias.swing_spread_pct` | tt | 8.582 % | 20 % | bias run |
| latch swing spread over the 9 points, of the corner's own | `bias.swing_spread_pct` | ss | 6.474 % | 20 % | bias run |
| VBIAS drop to the farthest of 7 tails on a 272 um track | `bias.vbias_drop_mv` | tt | 0.4249 mV | 20 % | bias run |
| VBIAS drop to the farthest of 7 tails on a 272 um track | `bias.vbias_drop_mv` | ss | 1.0708 mV | 20 % | bias run |
| supply current of the cell | `bias.supply_ma` | tt | 1.3938 mA | 3 % | bias run |
| supply current of the cell | `bias.supply_ma` | ss | 1.3592 mA | 3 % | bias run |
| power of the cell | `bias.power_mw` | tt | 4.599 mW | 3 % | bias run |
| power of the cell | `bias.power_mw` | ss | 4.037 mW | 3 % | bias run |
| area | `itrim_bias.area_um2` | tt | 1524.1 um2 | 1 % | layout |
| area | `itrim_bias.area_um2` | ss | 1524.1 um2 | 1 % | layout |

Runs:
- bias run: `signoff sim signoff/itrim.toml bias` of 2026-12-20, bench `bias`
  (benches/bias.tcl), on the cells of issue 10.
- layout: signoff's own area figure, the cell's outline.

The grid behind the spread rows, tail current in mA and the latch's DC swing in mV, from the
same run. Each corner keeps its own models (tt: typical, ss: wcs) at every point.

| corner | vdd | -40 C | 25 C | 125 C |
|---|---|---|---|---|
| tt | 2.97 V | 2.8866 mA, 286.87 mV | 2.9526 mA, 292.50 mV | 3.0131 mA, 297.99 mV |
| tt | 3.3 V | 2.9295 mA, 291.14 mV | 3.0123 mA, 298.39 mV | 3.0975 mA, 305.59 mV |
| tt | 3.63 V | 2.9656 mA, 294.69 mV | 3.0647 mA, 303.52 mV | 3.1692 mA, 312.47 mV |
| ss | 2.97 V | 2.6289 mA, 282.27 mV | 2.6593 mA, 284.36 mV | 2.6875 mA, 286.08 mV |
| ss | 3.3 V | 2.6736 mA, 287.18 mV | 2.7183 mA, 290.69 mV | 2.7666 mA, 293.87 mV |
| ss | 3.63 V | 2.7103 mA, 291.08 mV | 2.7692 mA, 296.06 mV | 2.8342 mA, 300.79 mV |

From 2.97 to 3.63 V at tt and 25 C, VBIAS rises by 9.5 mV and the tail by 3.8 %. At
0.57 V across RE, 9.5 mV accounts for 1.6 % (dI / I = dV / (I RE + VT)). The rest is the
tail's own, because its collector rises with vdd (Early effect and self-heating).

Signed figures of the same run, which the rows above cannot bind because a row's value must
be positive:

| figure | tt | ss |
|---|---|---|
| tail change from 1 to 7 tails fed (`tail_load_pct`) | -0.047 % | -0.23 % |
| farthest tail over the nearest on the 272 um track (`tail_far_pct`) | -0.0461 % | -0.109 % |

Clock-to-Q, D-to-Q, toggle rate, the slowest clock edge and an output swing of its own do
not apply to this cell.

## Conditions

- DC operating points only. Each of the 9 grid points runs at its own supply and
  temperature, read back from the simulation.
- The Nx = 2 and Nx = 4 tails and the latch hang on a copy of VBIAS through an ideal buffer,
  so that the cell's own load stays 7 standard tails.
- The row's track is 2.1 um of Metal3 at 0.103 ohm/sq, 1.907 ohm for each 38.88 um latch, with
  tail k placed k segments from the cell.

## Using the cell

- Place one `itrim_bias` in every row, with every tail on its track within 250 um of it
  (Itrim architecture, section 5). The figures above show 1.07 mV of drop at ss to a tail
  272 um away, against a 5 mV budget for VBIAS and VEE together.
- Give every VBIAS net exactly one bias cell. Two on one net do not share the load: the
  one whose loop asks the higher VBIAS drives it, and the other's helper XQH turns off, so
  that its collector rises towards VCC and XQH sees up to 1.73 V (wcs models, 3.63 V,
  125 C, a throw-away schematic run of two cells 5 mV apart; design review V5). Rows that must share a bias are joined to one cell's track.
- The cell's 1.39 mA (tt) is about a quarter of one latch's 5.68 mA, so a row of seven
  latches spends 3.4 % of its power on its bias.
