# Shared set-up of the Itrim Magic batch scripts. Run from the project's root with
# CELL set to the cell's name; the device variants are in build/devices (make devices).
proc itrim_die {msg} {
    puts stderr "itrim: $msg"
    quit -noprompt
    exit 1
}
if {![info exists env(CELL)]} { itrim_die "CELL is not set" }
set cell $env(CELL)
set celldir cells/$cell
if {![file exists $celldir/$cell.mag]} { itrim_die "no layout $celldir/$cell.mag" }
if {![file isdirectory build/devices]} { itrim_die "no build/devices: run make devices" }
gds readonly true
addpath build/devices
addpath $celldir
load $cell -dereference
if {[cellname list self] ne $cell} { itrim_die "could not load $cell" }
select top cell
