# Itrim

Itrim is a SiGe HBT retiming kit for IHP SG13G2: a small library of current-mode (ECL/CML)
cells with layout, extracted netlists, LEF, Liberty, Verilog and datasheets, and a
demonstrator block that uses every cell. It reproduces the retiming path of *Design of
Multi-GHz Data Converter Components*, chapter 5: a row/column thermometer decoder whose
outputs an array of retiming D flip-flops realigns to the clock, with the bias and
termination cells that path needs. Its first user is a converter group's DAC test chip.

The plan is the project's architecture document; what is built so far and what is not is in
`signoff/pending`. Now drawn: `itrim_latch` (ECL D-latch with emitter-follower outputs) and
`itrim_dff` (the master-slave retiming DFF: `itrim_latch_m`, the latch's core as its master,
an `itrim_latch` as its slave, and the wiring between them). Their speed (the divider's
toggle rate, clock-to-Q, swing and tail current at tt and ss, after extraction) is in
`doc/speed.md`, from the benches `toggle`, `dff` and `latch`.
The demonstrator's first slice (a divide-by-two trigger and four retiming DFFs) is placed and
routed by OpenROAD and passes signoff's routed check (`doc/demo.md`). The
template (site, rails, bias track, pins, headroom per stack level) is fixed in
`doc/template.md`; `doc/review.md` names the test or run that covers each review finding.

## Set-up and the two commands
On a fresh machine of the project's kind (IHP SG13G2 under `$PDK_ROOT`; Magic, KLayout,
ngspice, Netgen, OpenROAD and `signoff` on PATH), `bash .ci/run` installs the rest and runs the tests.
After that:

- `make` builds every view of every drawn cell under `build/`: the device variants from the
  kit's PCells (`make devices`), GDS, Magic's own extraction with parasitic capacitance
  (`make ext`; Magic alone misreads the npn13G2 emitters), the netlist that the benches and
  `signoff` simulate (`make extracted`, through `signoff extract`), and LEF. It runs the
  template's study (`make study`), builds the routed slice of the demonstrator (`make demo`:
  placement, routing and GDS in `build/demo/`, and the table of pair lengths), and lists
  what is not built yet.
- `make test` runs pytest (with the extracted netlists: the speed benches' tests simulate
  them), builds the routed slice, then runs `signoff run signoff/itrim.toml` and prints
  `signoff/pending`. The speed benches are signoff's `[[bench]]` entries; `signoff sim
  signoff/itrim.toml latch --corner tt` prints a bench's figures while designing.

Other targets: `make mag` rewrites the committed `cells/*/*.mag` from their draw scripts;
`make lef` rebuilds the LEF that `lef/` holds (signoff's rebuilt check compares them).

## Sign-off
`signoff` is a tool the project needs; it is installed on the machine, not in this
repository. It judges DRC (the kit's KLayout deck), abutment, LVS, extraction, LEF, the
specification's rows and the planted faults. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, which `make test` prints.

`signoff/*.limits.toml` and `signoff/pending` are locked copies of the specification's
files; the project only drops or narrows pending rows, or adds rows whose reason starts
with `tool:`.

## Layout of the repository
```
cells/<cell>/   <cell>.mag (written by draw.tcl)  <cell>.spice (LVS reference)  <cell>.v
                (cells/itrim_latch_m: a subcell of itrim_dff, its .mag and draw.tcl only)
devices/        KLayout Python: one GDS a device variant from the kit's PCells
magic/          Magic Tcl: template, drawing helpers, GDS, extraction, LEF, site LEF
benches/        ngspice decks written by Tcl: headroom, toggle, speed (dff, latch), studies
demo/           the demonstrator: netlists, OpenROAD placement and routing, Magic GDS
itrim/          Python measurement code, tested in tests/
lef/            committed LEF (compared with a fresh build by signoff's rebuilt check)
signoff/        sign-off configuration, locked limits and the pending list
doc/           template, review table, speed, demonstrator
tests/          pytest; cases/ own inputs; fixtures/ files from elsewhere; faults/ patches
```
