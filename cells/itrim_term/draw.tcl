source magic/draw_lib.tcl
namespace import itrim::*

# With variant half this draws the planted fault's cell: the same layout on the
# half-length rppd variant, whose leads put its contacts where the full one has them.
if {![info exists variant]} { set variant full }
set rdev [dict get {full rppd_w10_l1p65 half rppd_w10_l0p825_lead} $variant]

set W 22.56
begin itrim_term $W

# RESISTORS
# Upper ends in the VCC rail, lower ends (P and N) at 21.79 um
set w 10.0; set l 1.65
set y0 [expr {24.0 - $l - 0.28}]
set ylo [expr {$y0 - 0.28}]
set xp 0.6; set xn 11.96
place $rdev XRP $xp $y0
place $rdev XRN $xn $y0

# PINS
# P and N on adjacent tracks in the gap between the resistors. N's Via1 sits 0.8 um lower,
# so that the two Via1 pads keep more than the 0.18 um Metal1 space of adjacent tracks.
set kp 22
set xpin [track $kp]; set xnin [track [expr {$kp + 1}]]
set yvn [expr {$ylo - 0.8}]
pin_stripe P $kp 9.0 [expr {$ylo + 0.15}] input
pin_stripe N [expr {$kp + 1}] 9.0 [expr {$yvn + 0.15}] input
rect metal1 [expr {$xp + $w - 0.02}] [expr {$ylo - 0.15}] [expr {$xpin + 0.15}] [expr {$ylo + 0.15}]
via1 $xpin $ylo 0.005
rect metal1 [expr {$xnin - 0.15}] [expr {$yvn - 0.15}] [expr {$xn + 0.3}] [expr {$yvn + 0.15}]
rect metal1 [expr {$xn + 0.02}] [expr {$yvn - 0.15}] [expr {$xn + 0.3}] [expr {$ylo + 0.15}]
via1 $xnin $yvn 0.005

finish
quit -noprompt
