source magic/common.tcl
file mkdir build/gds
# Read-only device cells are copied from their own GDS byte for byte
gds write build/gds/$cell.gds
quit -noprompt
