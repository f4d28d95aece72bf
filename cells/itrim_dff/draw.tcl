# itrim_dff: the master-slave retiming DFF, its two latches side by side and the wiring
# between them. Run by `make mag` (Magic batch, from the project's root); writes
# cells/itrim_dff/itrim_dff.mag. Coordinates are in um; the circuit is itrim_dff.spice.
#
# Floorplan (x right, y up):
#   x  0    - 38.88  xmaster, an itrim_latch_m (itrim_latch's core, XQ6 at Nx = 2, no
#                    followers) with CK and CKN twisted (transparent while CK is low)
#   x 38.88 - 77.76  xslave, an itrim_latch (transparent while CK is high)
#   The rails, the VBIAS track and the ptap1 ties are the latches'; the cell paints its own
#   rails and track over theirs, as its ports.
# Wiring between the latches, in Metal3 (the latches use Metal3 only in the VBIAS track, y 3.36
# to 5.46, and in the via stack onto it), with Via2 straight onto the latches' Metal2 pin stripes:
#   y 5.90  CK:  slave CK stripe (the cell's CK pin) to the master's CKN stripe
#   y 6.55  CKN: slave CKN stripe (the cell's CKN pin) to the master's CK stripe
#   y 21.0 then down x = slave D:    master Q to slave D
#   down x = master QN, then y 11.5: master QN to slave DN
# Both clock runs lie between the VBIAS track and the top of the clock stripes (6.9): 0.29 um
# above the track (M3.e asks 0.24 um beside a wide wire) and 0.35 um apart (M3.b, 0.21 um).
# The clock runs are shapes of the
# CK and CKN ports as well as the slave's stripes (doc/template.md, section 4).
#
# Current: the inter-latch wires carry base current only (under 20 uA); 0.3 um of Metal3
# (2 mA/um, SG13G2 Process Specification, section 2.15) and one Via2 cut (0.4 mA) each.
source magic/draw_lib.tcl
namespace import itrim::*

set ports {D DN CK CKN Q QN QE QEN}
set lp [port_boxes itrim_latch $ports]
# The master's pins (its D DN, CK CKN, Q QN stripes are where the latch has them).
set lm [port_boxes itrim_latch_m {D DN CK CKN Q QN}]
foreach p {D DN CK CKN Q QN} {
    if {[dict get $lm $p] ne [dict get $lp $p]} { error "itrim_latch_m's $p is not where itrim_latch's is" }
}
set Wl 38.88
set W [expr {2 * $Wl}]

begin itrim_dff $W 0
place_cell itrim_latch_m xmaster 0 0
place_cell itrim_latch xslave $Wl 0

# The centre x of a latch port's stripe, the latch placed at x0.
proc xc {lp port x0} {
    lassign [dict get $lp $port] x1 y1 x2 y2
    return [expr {$x0 + ($x1 + $x2) / 2.0}]
}
set w3 0.3

# ---- Clock: CK to the slave's CK and the master's CKN; CKN to the slave's CK and the master's CK
set yck 5.90; set yckn 6.55
foreach {net ys slavepin masterpin} [list CK $yck CK CKN CKN $yckn CKN CK] {
    set xs [xc $lp $slavepin $Wl]
    set xm [xc $lp $masterpin 0]
    via2_stripe $xs $ys
    via2_stripe $xm $ys
    seg metal3 $w3 $xm $ys $xs $ys
}

# ---- Data: master Q to slave D, master QN to slave DN --------------------------------------
set xq [xc $lp Q 0];   set xd [xc $lp D $Wl]
set xqn [xc $lp QN 0]; set xdn [xc $lp DN $Wl]
set yq 21.0; set yd 13.5
via2_stripe $xq $yq
seg metal3 $w3 [expr {$xq - $w3 / 2}] $yq [expr {$xd + $w3 / 2}] $yq
seg metal3 $w3 $xd $yq $xd $yd
via2_stripe $xd $yd
set yqn 15.8; set ydn 11.5
via2_stripe $xqn $yqn
seg metal3 $w3 $xqn $yqn $xqn [expr {$ydn - $w3 / 2}]
seg metal3 $w3 $xqn $ydn [expr {$xdn + $w3 / 2}] $ydn
via2_stripe $xdn $ydn

# ---- Ports: the cell's own Metal2 over the latches' stripes --------------------------------
# D DN are the master's; CK CKN, Q QN and QE QEN the slave's (P then N on adjacent tracks).
foreach {p x0 class} [list D 0 input DN 0 input CK $Wl input CKN $Wl input \
                          Q $Wl output QN $Wl output QE $Wl output QEN $Wl output] {
    lassign [dict get $lp $p] x1 y1 x2 y2
    pin $p metal2 [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2 signal $class
}
# The clock runs are shapes of the CK and CKN ports too. The slave's clock stripes are boxed in
# on Metal3 by these runs and the VBIAS track, so a router lands on the runs instead, with a
# Via3 from Metal4 (the runs are 0.3 um wide; Via3 wants 0.19 um and 0.05 um of Metal3 at its
# ends, which the run's length gives).
foreach {p ys masterpin slavepin} [list CK $yck CKN CK CKN $yckn CK CKN] {
    set xm [xc $lp $masterpin 0]
    set xs [xc $lp $slavepin $Wl]
    pin $p metal3 [expr {$xm - $w3 / 2}] [expr {$ys - $w3 / 2}] [expr {$xs + $w3 / 2}] [expr {$ys + $w3 / 2}] signal input
}

finish
quit -noprompt
