# Slave latch of itrim_dff, drawn by the latch script
set variant slave
source cells/itrim_latch/draw.tcl
