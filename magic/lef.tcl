# Writes build/lef/CELL.lef: pins as drawn, everything else of the cell as obstruction.
source magic/common.tcl
file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
