proc demo_die {msg} {
    puts stderr "itrim_demo gds: $msg"
    quit -noprompt
    exit 1
}

# INPUTS
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/demo"}]
if {![info exists env(PDK_ROOT)]} { demo_die "PDK_ROOT is not set" }
set tech_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach f [list $out/2_route.def $tech_lef build/devices] {
    if {![file exists $f]} { demo_die "missing $f" }
}

# Read-only devices, no file locks
gds readonly true
locking disable
addpath build/devices

# Load the drawn cells before the DEF, so the DEF's components are the real layouts and not
# abstract views.
set cells {}
foreach d [lsort [glob -nocomplain -type d cells/*]] {
    addpath $d
    lappend cells [file tail $d]
}
foreach c $cells {
    load $c -dereference
    if {[cellname list self] ne $c} { demo_die "could not load $c" }
}

# Routed DEF, with the router's vias from the technology LEF
lef read $tech_lef
def read $out/2_route.def
load itrim_demo
if {[cellname list self] ne "itrim_demo"} { demo_die "the DEF gave no cell itrim_demo" }
# Stop on any component that is not a drawn cell. Magic would make it an empty cell, which
# passes DRC and only fails later in LVS with a less clear message.
foreach c [cellname list children itrim_demo] {
    if {$c ni $cells} { demo_die "the block places $c, which is not a drawn cell" }
}

# OUTPUT
select top cell
gds write $out/itrim_demo.gds
save $out/itrim_demo.mag
quit -noprompt
