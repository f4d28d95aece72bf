# itrim_latch: hand-placed layout of the ECL D-latch with emitter-follower outputs.
# Run by `make mag` (Magic batch, from the project's root); writes cells/itrim_latch/itrim_latch.mag.
# Coordinates are in um; the circuit and its values are in itrim_latch.spice.
#
# Floorplan (x right, y up; docs/template.md has the template numbers):
#   y 23.46-26.46  VCC rail (Metal1)
#   y 19.5 -21.9   load resistors RL1 (Q), RL2 (QN)
#   y 17.2, 18.1   QN and Q buses (Metal1) over the upper band
#   upper band     XQ1 XQ2 (data), XQ4 XQ3 (hold), one shared npn13G2 ring
#   y 10.2         nd and nh buses (Metal1); D DN pins above, CK CKN pins below
#   lower band     XQ7 (tail), XQ5 XQ6 (clock), XQ8 XQ9 (followers), one shared ring;
#                  RE left of it, RF1 RF2 (vertical) right of it
#   y 3.36-5.46    VBIAS track (Metal3)
#   y 0-3.0        VEE rail (Metal1) with ptap1 ties
source magic/draw_lib.tcl
namespace import itrim::*

set W 38.88
begin itrim_latch $W
set yL $itrim::band1_y
set yU $itrim::band2_y

# npn13G2 (Nx = 1) terminals relative to the device origin (devices/README.md).
set cy  1.13 ;# collector bar centre, Metal1, x +-0.925
set by -1.14 ;# base bar centre, Metal1, x +-0.975
set eb -0.785 ;# emitter pad (Metal2, x +-0.925) bottom
set et  0.77  ;# and top

# ---- Devices --------------------------------------------------------------------------
# Lower band, pitch 5.8 um: neighbouring rings coincide.
set x7 7.2; set x5 13.0; set x6 18.8; set x8 24.6; set x9 30.4
place npn13G2_nx1 XQ7 $x7 $yL
place npn13G2_nx1 XQ5 $x5 $yL
place npn13G2_nx1 XQ6 $x6 $yL
place npn13G2_nx1 XQ8 $x8 $yL
place npn13G2_nx1 XQ9 $x9 $yL
# Upper band.
set x1 3.6; set x2 9.4; set x4 15.2; set x3 21.0
place npn13G2_nx1 XQ1 $x1 $yU
place npn13G2_nx1 XQ2 $x2 $yU
place npn13G2_nx1 XQ4 $x4 $yU
place npn13G2_nx1 XQ3 $x3 $yU
# Resistors (rppd, origin at the lower-left of the body; ends 0.13-0.43 um beyond it).
set yR 3.2 ;# lower end contacts overlap the VEE rail
place rppd_w2p5_l2p5 XRE 0.6 $yR
place rppd_w1p5_l13 XRF1 34.3 $yR
place rppd_w1p5_l13 XRF2 36.62 $yR
set yRL 19.9
place rppd_w3_l1p5 XRL1 9.0 $yRL
place rppd_w3_l1p5 XRL2 14.0 $yRL

set ycL [expr {$yL + $cy}]; set ybL [expr {$yL + $by}]
set ycU [expr {$yU + $cy}]; set ybU [expr {$yU + $by}]
set ebL [expr {$yL + $eb}]; set etL [expr {$yL + $et}]
set ebU [expr {$yU + $eb}]
set vccy [expr {$itrim::site_h - $itrim::rail_w / 2.0}]

# ---- Tail: XQ7 c = nt, b = VBIAS, e = ne; RE from ne to VEE ---------------------------------
# Base to the VBIAS track: Via1 and Via2 left of the device.
seg metal1 0.24 [expr {$x7 - 1.55}] $ybL [expr {$x7 - 0.9}] $ybL
via1 [expr {$x7 - 1.4}] $ybL
via2 [expr {$x7 - 1.4}] $ybL
# Emitter to the top end of RE (Metal2 over the ring).
set yre [expr {$yR + 2.5 + 0.28}]
seg metal2 0.3 1.85 $yre [expr {$x7 - 0.5}] $yre
via1 1.85 $yre
# nt bus (Metal1, below the base bars) to the clock pair's emitters and up to XQ7's collector.
set ynt 3.43
seg metal1 0.3 [expr {$x7 + 1.4}] $ynt $x6 $ynt
via1 [expr {$x7 + 1.4}] $ynt
seg metal2 0.3 [expr {$x7 + 1.4}] $ynt [expr {$x7 + 1.4}] $ycL
via1 [expr {$x7 + 1.4}] $ycL
seg metal1 0.24 [expr {$x7 + 0.9}] $ycL [expr {$x7 + 1.55}] $ycL
foreach x [list $x5 $x6] {
    seg metal2 0.3 $x $ynt $x [expr {$ebL + 0.2}]
    via1 $x $ynt
}

# ---- Clock pair: XQ5 c = nd, b = CK; XQ6 c = nh, b = CKN ------------------------------------
set ybus 10.2
foreach x [list $x5 $x6] {
    seg metal1 0.3 $x $ycL $x $ybus
}
# CK and CKN pins on adjacent tracks between the two devices.
set kck 32
set xck [track $kck]; set xckn [track [expr {$kck + 1}]]
pin_stripe CK $kck [expr {$ybL - 0.15}] 9.6 input
pin_stripe CKN [expr {$kck + 1}] [expr {$ybL - 0.15}] 9.6 input
seg metal1 0.24 [expr {$x5 + 0.9}] $ybL [expr {$xck + 0.15}] $ybL
via1 $xck $ybL 0.005
seg metal1 0.24 [expr {$xckn - 0.15}] $ybL [expr {$x6 - 0.9}] $ybL
via1 $xckn $ybL 0.005

# ---- Data and hold pairs ------------------------------------------------------------------
# nd bus: XQ1.e, XQ2.e, XQ5.c; nh bus: XQ4.e, XQ3.e, XQ6.c.
seg metal1 0.3 $x1 $ybus $x5 $ybus
seg metal1 0.3 $x4 $ybus $x3 $ybus
foreach x [list $x1 $x2 $x4 $x3] {
    seg metal2 0.3 $x $ybus $x [expr {$ebU + 0.2}]
    via1 $x $ybus
}
# D and DN pins on adjacent tracks between XQ1 and XQ2.
set kd 12
set xd [track $kd]; set xdn [track [expr {$kd + 1}]]
pin_stripe D $kd 11.0 [expr {$ybU + 0.15}] input
pin_stripe DN [expr {$kd + 1}] 11.0 [expr {$ybU + 0.15}] input
seg metal1 0.24 [expr {$x1 + 0.9}] $ybU [expr {$xd + 0.15}] $ybU
via1 $xd $ybU 0.005
seg metal1 0.24 [expr {$xdn - 0.15}] $ybU [expr {$x2 - 0.9}] $ybU
via1 $xdn $ybU 0.005

# Buses over the upper band: QN (lower) and Q (upper).
set yqn 17.2; set yq 18.1
set xqpin [track 58]; set xqnpin [track 59]
set xq8b [expr {$x8 + 2.0}]; set xq8c [expr {$x8 + 1.4}]
set xq9b [expr {$x9 + 2.0}]; set xq9c [expr {$x9 + 1.4}]
seg metal1 0.3 $x1 $yqn $xq9b $yqn
seg metal1 0.3 [expr {$x2 - 1.4}] $yq $xqpin $yq
# Collectors: XQ1 and XQ3 (QN) straight up in Metal1; XQ2 and XQ4 (Q) by Metal2 on their left.
foreach x [list $x1 $x3] {
    seg metal1 0.3 $x $ycU $x $yqn
}
foreach x [list $x2 $x4] {
    set xv [expr {$x - 1.4}]
    seg metal1 0.24 [expr {$x - 0.9}] $ycU [expr {$xv - 0.15}] $ycU
    via1 $xv $ycU
    seg metal2 0.3 $xv $ycU $xv $yq
    via1 $xv $yq
}
# Hold pair bases: XQ4.b = QN, XQ3.b = Q, by Metal2 on their right.
foreach {x ybus_to} [list $x4 $yqn $x3 $yq] {
    set xv [expr {$x + 1.4}]
    seg metal1 0.24 [expr {$x + 0.9}] $ybU [expr {$xv + 0.15}] $ybU
    via1 $xv $ybU
    seg metal2 0.3 $xv $ybU $xv $ybus_to
    via1 $xv $ybus_to
}
# Q and QN pins on adjacent tracks, across both buses.
pin_stripe Q 58 16.5 19.0 output
pin_stripe QN 59 16.5 19.0 output
via1 $xqpin $yq 0.005
via1 $xqnpin $yqn 0.005

# Load resistors: top ends to VCC, RL1 bottom to Q (Metal1), RL2 bottom to QN (Metal2 past Q).
foreach {x0 name} {9.0 RL1 14.0 RL2} {
    set xc [expr {$x0 + 1.5}]
    set ytop [expr {$yRL + 1.5 + 0.28}]
    seg metal1 0.6 $xc $ytop $xc [expr {$itrim::site_h - $itrim::rail_w + 0.1}]
}
set ybot [expr {$yRL - 0.28}]
seg metal1 0.6 10.5 $ybot 10.5 $yq
via1 15.5 $ybot
seg metal2 0.3 15.5 $ybot 15.5 $yqn
via1 15.5 $yqn

# ---- Followers: XQ8 b = Q, e = QE; XQ9 b = QN, e = QEN; collectors to VCC ------------------
foreach {x xb xc ybto} [list $x8 $xq8b $xq8c $yq $x9 $xq9b $xq9c $yqn] {
    seg metal1 0.24 [expr {$x + 0.9}] $ybL [expr {$xb + 0.15}] $ybL
    via1 $xb $ybL
    seg metal2 0.3 $xb $ybL $xb $ybto
    via1 $xb $ybto
    seg metal1 0.24 [expr {$x + 0.9}] $ycL [expr {$xc + 0.15}] $ycL
    via1 $xc $ycL
    seg metal2 0.3 $xc $ycL $xc $vccy
    via1 $xc $vccy
}
# Q bus reaches XQ8's base; it ends at the Q pin, which lies right of it.
# QE: XQ8 emitter up (Metal2), across (Metal1), up the QE pin to RF1's top end.
set yqe 12.0; set yqen 12.6
set kqe 69
set xqe [track $kqe]; set xqen [track [expr {$kqe + 1}]]
set yrft [expr {$yR + 13 + 0.28}]
seg metal2 0.3 $x8 [expr {$etL - 0.2}] $x8 $yqe
via1 $x8 $yqe
seg metal1 0.3 $x8 $yqe $xqe $yqe
via1 $xqe $yqe 0.005
pin_stripe QE $kqe [expr {$yqe - 0.15}] [expr {$yrft + 0.15}] output
via1 $xqe $yrft 0.005
seg metal1 0.3 [expr {$xqe - 0.15}] $yrft 34.4 $yrft
# QEN: XQ9 emitter up, across, up the QEN pin, over to RF2's top end.
seg metal2 0.3 $x9 [expr {$etL - 0.2}] $x9 $yqen
via1 $x9 $yqen
seg metal1 0.3 $x9 $yqen $xqen $yqen
via1 $xqen $yqen 0.005
set yqenh 17.3
pin_stripe QEN [expr {$kqe + 1}] [expr {$yqen - 0.15}] [expr {$yqenh + 0.15}] output
seg metal2 0.3 $xqen $yqenh 37.37 $yqenh
seg metal2 0.3 37.37 $yqenh 37.37 $yrft
via1 37.37 $yrft

finish
quit -noprompt
