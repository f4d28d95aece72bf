# Itrim

Itrim is a SiGe HBT retiming cell library for IHP SG13G2. It is a small library of
current-mode (ECL/CML) cells with layout, extracted netlists, LEF, Liberty, Verilog and
datasheets, and a demonstrator block that uses every cell. The demonstrator reproduces the
retiming path of *Design of Multi-GHz Data Converter Components*, chapter 5, in which an
array of retiming D flip-flops realigns the outputs of a row/column thermometer decoder to
the clock. The bias and termination cells that path needs belong to the library as well.
The first user is a converter group's DAC test chip.

## Status
What exists now:
- `itrim_latch`, an ECL D-latch with emitter-follower outputs, drawn and signed off.
- `itrim_dff`, the master-slave retiming DFF, drawn and signed off. Its master
  `itrim_latch_m` and slave `itrim_latch_s` are latches drawn by the latch's script as
  subcells of the DFF (not library cells), with their hold pairs at Nx = 2.
- `itrim_bias`, the tail-current bias cell that drives a row's VBIAS track, drawn and
  signed off (doc/bias.md). Every cell is biased by it in sign-off and in every bench.
- `itrim_term`, the differential rppd load and termination, 50 ohm a side to VCC, drawn and
  signed off.
- The headroom bench, the speed benches `toggle`, `dff` and `latch`, the `meta` bench (setup,
  hold and the metastability constant of `itrim_dff`), the `race` bench (`itrim_dff` storing
  at its slowest clock edge over the kit's mismatch), and the `bias` and `term` benches,
  all on the extracted netlists (doc/template.md, section 6, doc/speed.md, doc/bias.md).
- The routed slice of the demonstrator, a divide-by-two trigger, four retiming DFFs, and a
  bias cell and a termination in each row, placed and routed by OpenROAD and passing signoff's routed check
  (doc/demo.md).
- Liberty of `itrim_latch`, `itrim_dff` and `itrim_term` at tt and ss
  (`lib/itrim_typ_3p30V_25C.lib`, `lib/itrim_slow_2p97V_125C.lib`), from the project's
  characteriser on the extracted netlists, and Verilog `specify` blocks taken from the
  typical Liberty (doc/char.md).

The datasheets of the four central cells are in doc/datasheet/,
measured after extraction at tt and ss. Each figure is a row of `signoff/datasheet.toml`, which
`make datasheet-rows` writes from the datasheet tables, so every `make test` compares it with
a fresh simulation. The other cells and the rest of the
demonstrator are listed in `signoff/pending`. The cell template (site, rails,
bias track, pins, headroom per stack level) is fixed in doc/template.md.
doc/design_review.rst names the test or run that covers each review finding. The notes in
doc/ cite its rows by id (for example "design review S2").

## Set-up
On a fresh machine of the project's kind, with IHP SG13G2 under `$PDK_ROOT` and Magic,
KLayout, ngspice, Netgen, OpenROAD and `signoff` on PATH, the whole set-up is two commands,
`make` and `make test`. The CI entry point `.ci/run` installs make, Tcl, tcllib, pytest and
matplotlib and then runs `make test`.

- `make` builds every view of every drawn cell under `build/`. That covers the device
  variants from the kit's PCells (`make devices`), GDS, Magic's own extraction with
  parasitic capacitance (`make ext`), the netlist that the benches and `signoff` simulate
  (`make extracted`, through `signoff extract`) and LEF. Note that Magic alone misreads the
  npn13G2 emitters, so the benches use the netlist of `signoff extract`. `make` also runs
  the template's study (`make study`), builds the routed slice of the demonstrator
  (`make demo`: placement, routing and GDS in `build/demo/`, and the table of pair lengths),
  characterises the cells into `build/lib/`, times the routed slice with OpenSTA
  (`make sta`), draws the datasheet plot of the `meta` bench into `build/datasheet/`
  (matplotlib, which it installs with pip if it is missing), prints the datasheets and lists
  what is not built yet.
- `make test` characterises the cells afresh into `build/lib/`, runs pytest with the
  extracted netlists (the speed benches' tests simulate them), checks the template's numbers
  on every drawn layout (`make template`), builds and times the routed slice, then runs
  `signoff run signoff/itrim.toml` and prints `signoff/pending`.

The speed benches are signoff's `[[bench]]` entries. While designing,
`signoff sim signoff/itrim.toml latch --corner tt` prints one bench's figures.

More targets are not part of `make`. `make mag` rewrites the committed `cells/*/*.mag`
from their draw scripts, `make lef` rebuilds the LEF that `lef/` holds,
`make datasheet-rows` rewrites `signoff/datasheet.toml` after a datasheet changes,
`make plots` copies the datasheet plots into doc/datasheet/, and
`make char` rewrites `lib/*.lib` and the `specify` blocks of the cells' Verilog (signoff's
rebuilt check compares each with a fresh copy).

## Sign-off
`signoff` is a tool the project needs. It is installed on the machine and is not part of
this repository. It judges DRC (the kit's KLayout deck), abutment, LVS, extraction, LEF, the
Liberty and Verilog against fresh ngspice runs (`liberty`, `arcs`, `logic`), the
specification's rows and the planted faults.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`, which `make test` prints.

`signoff/*.limits.toml` and `signoff/pending` are locked copies of the specification's
files. The project may only drop or narrow pending rows, or add rows whose reason starts
with `tool:`.

## Repository layout
```
cells/<cell>/   <cell>.mag (written by draw.tcl), <cell>.spice (LVS reference), <cell>.v
                (cells/itrim_latch_m and itrim_latch_s: subcells of itrim_dff, their .mag and
                draw.tcl only)
devices/        KLayout Python: one GDS a device variant from the kit's PCells
magic/          Magic Tcl: template, drawing helpers, GDS, extraction, LEF, site LEF
benches/        ngspice decks written by Tcl: headroom, toggle, speed (dff, latch), meta, race, bias, term, studies
demo/           the demonstrator: netlists, OpenROAD placement and routing, Magic GDS
itrim/          Python measurement code, tested in tests/
lef/            committed LEF (compared with a fresh build by signoff's rebuilt check)
signoff/        sign-off configuration, locked limits and the pending list
doc/            template.md, speed.md, bias.md, demo.md, char.md, design_review.rst, datasheet/<cell>.md
char/           the characteriser (make char), its searches, shared with the meta bench, and the
                datasheet rows (make datasheet-rows)
lib/            committed Liberty (compared with a fresh characterisation by signoff's rebuilt check)
tests/          pytest, with cases/ (own inputs) and faults/ (planted fault patches)
```
