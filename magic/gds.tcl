# Writes build/gds/CELL.gds from cells/CELL/CELL.mag. Readonly device cells are copied
# byte for byte from their own GDS.
source magic/common.tcl
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
