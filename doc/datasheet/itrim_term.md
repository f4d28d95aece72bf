# itrim_term

Differential load and termination. P and N each go through a 50 ohm rppd to VCC, half of a
100 ohm differential line, so the cell terminates an L1 pair (high VCC, low VCC - S) and sets
its swing for the current that a CML driver steers into one side or the other. Each
resistor is 10 um wide and 1.65 um long. The value counts the model's two end contacts
(260 ohm/sq x 1.65 / 10 + 2 x 3.5 ohm = 49.9 ohm typ.), and the width carries 12 mA at the
kit's 1.2 mA/um, twice the 6 mA a side that a 300 mV swing needs. The cell is 22.56 x 26.46 um
on the Itrim template (47 sites) and has no active device.

## Pins

| pin | direction | what it carries |
|---|---|---|
| P, N | input | an L1 pair: VCC at no current, VCC - I x 50 ohm on the side that carries I |
| VBIAS | input | passes through on the template's track, connected to nothing inside |
| VCC, VEE | supply | 3.3 V (tt), 2.97 V (ss), 0 V. VEE ties the substrate only. |

The level and bound columns of the logic cells' pin tables do not apply, because P and N are
analog nodes and the cell has no logic. signoff's logic check is replaced by the rows below
(the cell's `bench = "term"` in signoff/itrim.toml). P and N are Metal2 stripes on adjacent
tracks, P left, as in every cell.

## Figures

Every figure is taken on the netlist of `signoff extract` and is a row of
`signoff/datasheet.toml`, so each `make test` checks it against a fresh ngspice run.

| figure | signoff figure | corner | value | tolerance | run |
|---|---|---|---|---|---|
| resistance of P to VCC at 6 mA | `term.p_ohm` | tt | 49.849 ohm | 2 % | term run |
| resistance of P to VCC at 6 mA | `term.p_ohm` | ss | 54.45 ohm | 2 % | term run |
| resistance of N to VCC at 6 mA | `term.n_ohm` | tt | 49.849 ohm | 2 % | term run |
| resistance of N to VCC at 6 mA | `term.n_ohm` | ss | 54.45 ohm | 2 % | term run |
| swing of 6 mA steered into one side, P - N | `term.swing_mv` | tt | 299.09 mV | 5 % | term run |
| swing of 6 mA steered into one side, P - N | `term.swing_mv` | ss | 326.7 mV | 5 % | term run |
| area | `itrim_term.area_um2` | tt | 596.94 um2 | 1 % | layout |
| area | `itrim_term.area_um2` | ss | 596.94 um2 | 1 % | layout |

Runs:
- term run: `signoff sim signoff/itrim.toml term` of 2026-12-20, bench `term`
  (benches/term.tcl), on the cells of issue 11.
- layout: signoff's own area figure, the cell's outline.

The two sides are drawn alike and measure alike (`term.mismatch_pct` is 0 at both corners).
A row's value must be positive, so no row binds the mismatch. The swing is the single-ended
swing S, half the differential peak-to-peak. The ss corner's resistance is 9.2 % higher, from
the kit's wcs sheet (286 against 260 ohm/sq) and the temperature at 125 C.

The planted fault `term_half_length` places the half-length variant (l = 0.825 um, 28.4 ohm
by the same formula) in layout and schematic alike. LVS still matches, the bench still runs,
and the swing falls to about 57 %, which row `term_swing_tt` refuses (design review W1).

Clock-to-Q, D-to-Q, toggle rate, supply current and the other logic figures do not apply to
this cell.

## Timing views

The Liberty files `lib/itrim_typ_3p30V_25C.lib` and `lib/itrim_slow_2p97V_125C.lib` give the
cell's area and the capacitances of P, N and VBIAS, the extracted netlist's capacitors on
each net. The cell has no arcs.

## Using the cell

- Place it on an L1 pair only, a data input or the input of a CML buffer. On an L2 pair, such
  as a clock pair driven by followers, it pulls the pair up to L1, where the tail source
  under that clock pair sees about 1.8 V (design review E1).
- The pin stripes (0.21 um of Metal2) and one router via carry about 0.4 mA. A terminated
  pair that carries its 6 mA must be wired with wide metal up to the cell's resistors, which
  join the stripes near their upper end (design review W2).
- The cell draws no current at rest. With a driver on the pair it carries the driver's
  current from VCC, 6 mA for a 300 mV swing.
