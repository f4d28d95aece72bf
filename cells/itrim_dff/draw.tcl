source magic/draw_lib.tcl
namespace import itrim::*

set ports {D DN CK CKN Q QN QE QEN}
set lp [port_boxes itrim_latch_s $ports]
# Master stripes must match the slave's
set lm [port_boxes itrim_latch_m {D DN CK CKN Q QN}]
foreach p {D DN CK CKN Q QN} {
    if {[dict get $lm $p] ne [dict get $lp $p]} { error "itrim_latch_m's $p is not where itrim_latch_s's is" }
}
set Wl 38.88
set W [expr {$Wl + 47.52}]

# Master (itrim_latch_m) at x = 0 and slave (itrim_latch_s) beside it. The cell draws no
# ties and paints its own rails and VBIAS track over the latches' as its ports.
begin itrim_dff $W 0
place_cell itrim_latch_m xmaster 0 0
place_cell itrim_latch_s xslave $Wl 0

# Stripe centre x of a latch port, latch at x0
proc xc {lp port x0} {
    lassign [dict get $lp $port] x1 y1 x2 y2
    return [expr {$x0 + ($x1 + $x2) / 2.0}]
}
# The inter-latch runs are Metal3, which the latches use only in the VBIAS track and its via
# stack. They carry base current only (under 20 uA), so 0.3 um of Metal3 and one Via2 cut
# each are ample (SG13G2 Process Specification, section 2.15).
set w3 0.3

# CLOCK
# CK goes to the slave's CK and the master's CKN, CKN to the slave's CKN and the master's CK,
# so the master is transparent while CK is low. Both runs lie between the VBIAS track and the
# top of the clock stripes (6.9 um), 0.29 um above the track for M3.e (0.24 um beside a wide
# wire) and 0.35 um apart for M3.b (0.21 um).
set yck 5.90; set yckn 6.55
foreach {net ys slavepin masterpin} [list CK $yck CK CKN CKN $yckn CKN CK] {
    set xs [xc $lp $slavepin $Wl]
    set xm [xc $lp $masterpin 0]
    via2_stripe $xs $ys
    via2_stripe $xm $ys
    seg metal3 $w3 $xm $ys $xs $ys
}

# DATA
# Master Q to slave D, master QN to slave DN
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

# PORTS
# Metal2 over the stripes, D DN from the master and the rest from the slave
foreach {p x0 class} [list D 0 input DN 0 input CK $Wl input CKN $Wl input \
                          Q $Wl output QN $Wl output QE $Wl output QEN $Wl output] {
    lassign [dict get $lp $p] x1 y1 x2 y2
    pin $p metal2 [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2 signal $class
}
# The clock runs are CK and CKN port shapes too. They and the VBIAS track box in the slave's
# clock stripes on Metal3, so a router lands on the runs with a Via3 from Metal4 instead
# (doc/design_review.rst, P2). A 0.3 um run is wide enough for the 0.19 um cut, and its length
# gives the 0.05 um of Metal3 at the cut's ends.
foreach {p ys masterpin slavepin} [list CK $yck CKN CK CKN $yckn CK CKN] {
    set xm [xc $lp $masterpin 0]
    set xs [xc $lp $slavepin $Wl]
    pin $p metal3 [expr {$xm - $w3 / 2}] [expr {$ys - $w3 / 2}] [expr {$xs + $w3 / 2}] [expr {$ys + $w3 / 2}] signal input
}

finish
quit -noprompt
