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
# These scripts only read the layouts. Without file locks, make can run them side by side
# on one cell, and on a cell and the library cells it places.
locking disable
addpath build/devices
# The cell's own folder and every library cell's, for cells that place other cells.
addpath $celldir
foreach d [lsort [glob -nocomplain -type d cells/*]] { addpath $d }
load $cell -dereference
if {[cellname list self] ne $cell} { itrim_die "could not load $cell" }
select top cell
