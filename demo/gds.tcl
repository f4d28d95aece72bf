# itrim_demo GDS (Magic Tcl): the routed DEF read with the cells' own layouts.
# Reads $OUT/2_route.def (demo/route.tcl), writes $OUT/itrim_demo.gds and $OUT/itrim_demo.mag.
#   magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/ihp-sg13g2.magicrc demo/gds.tcl
#   (env: PDK_ROOT; OUT, default build/demo)
# The placed cells are the library's .mag files (cells/*), loaded before the DEF, so that the
# DEF's components are the drawn cells and not abstract views; the technology LEF gives
# the router's vias. Device cells are read-only GDS (build/devices, make devices).
proc demo_die {msg} {
    puts stderr "itrim_demo gds: $msg"
    quit -noprompt
    exit 1
}
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/demo"}]
if {![info exists env(PDK_ROOT)]} { demo_die "PDK_ROOT is not set" }
set tech_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach f [list $out/2_route.def $tech_lef build/devices] {
    if {![file exists $f]} { demo_die "missing $f" }
}
gds readonly true
locking disable
addpath build/devices
set cells {}
foreach d [lsort [glob -nocomplain -type d cells/*]] {
    addpath $d
    lappend cells [file tail $d]
}
foreach c $cells {
    load $c -dereference
    if {[cellname list self] ne $c} { demo_die "could not load $c" }
}
lef read $tech_lef
def read $out/2_route.def
load itrim_demo
if {[cellname list self] ne "itrim_demo"} { demo_die "the DEF gave no cell itrim_demo" }
# Every component of the DEF must be a drawn cell: an instance of a cell that Magic had to
# make empty would pass DRC and fail LVS later with less said.
foreach c [cellname list children itrim_demo] {
    if {$c ni $cells} { demo_die "the block places $c, which is not a drawn cell" }
}
select top cell
gds write $out/itrim_demo.gds
save $out/itrim_demo.mag
quit -noprompt
