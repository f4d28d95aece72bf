# Master latch of itrim_dff, drawn by the latch script
set variant master
source cells/itrim_latch/draw.tcl
