source magic/common.tcl
file mkdir build/ext/$cell
extract path build/ext/$cell
extract all

# ngspice netlist, every parasitic capacitance kept
ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p build/ext/$cell -o build/ext/$cell.spice
quit -noprompt
