proc itrim_die {msg} {
    puts stderr "itrim: $msg"
    quit -noprompt
    exit 1
}

# CELL from the environment, run from the project's root
if {![info exists env(CELL)]} { itrim_die "CELL is not set" }
set cell $env(CELL)
set celldir cells/$cell
if {![file exists $celldir/$cell.mag]} { itrim_die "no layout $celldir/$cell.mag" }
if {![file isdirectory build/devices]} { itrim_die "no build/devices: run make devices" }
gds readonly true
# Locking is off because these scripts only read. With it, two runs under make -j that
# loaded the same .mag (a cell, or a library cell that another cell places) met the lock,
# and the second stopped with "could not load" (doc/design_review.rst, B1).
locking disable

# Search paths for devices and library cells
addpath build/devices
addpath $celldir
foreach d [lsort [glob -nocomplain -type d cells/*]] { addpath $d }
load $cell -dereference
if {[cellname list self] ne $cell} { itrim_die "could not load $cell" }
select top cell
