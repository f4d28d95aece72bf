# itrim_latch_m: the master latch of itrim_dff, drawn by cells/itrim_latch/draw.tcl (see its
# header for what differs from itrim_latch). Run by `make mag`; writes
# cells/itrim_latch_m/itrim_latch_m.mag. Not a library cell: itrim_dff places it.
set variant master
source cells/itrim_latch/draw.tcl
