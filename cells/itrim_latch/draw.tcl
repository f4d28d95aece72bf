# itrim_latch: hand-placed layout of the ECL D-latch with emitter-follower outputs.
# Run by `make mag` (Magic batch, from the project's root); writes cells/itrim_latch/itrim_latch.mag.
# Coordinates are in um; the circuit and its values are in itrim_latch.spice.
#
# Floorplan (x right, y up; docs/template.md has the template numbers):
#   y 23.46-26.46  VCC rail (Metal1)
#   y 20.0 -22.3   load resistors RL2 (QN, above XQ1) and RL1 (Q, above XQ2)
#   y 17.6, 19.2   QN and Q buses (Metal2) over the upper band
#   upper band     XQ1 XQ2 (data), XQ4 XQ3 (hold): one shared npn13G2 ring
#   y 10.4         nd and nh buses (Metal1); D DN pins above, CK CKN pins below
#   y 7.9          nt bus (Metal2)
#   lower band     XQ7 (tail), XQ5 XQ6 (clock), XQ8 XQ9 (followers): one shared ring;
#                  RE left of it, RF1 RF2 (vertical) right of it
#   y 3.36-5.46    VBIAS track (Metal3)
#   y 0-3.0        VEE rail (Metal1) with ptap1 ties
#
# Current density (SG13G2 Process Specification, section 2.15: Metal1 1 mA/um, Metal2
# 2 mA/um, Via1 0.4 mA a cut): wires that carry the tail current, up to 2.3 mA, are 2.4 um
# of Metal1 or 1.2 um of Metal2 with six Via1 cuts; the followers' wires, up to 1.3 mA, are
# 1.4 um of Metal1 or 0.7 um of Metal2 with four cuts. docs/template.md has the table.
source magic/draw_lib.tcl
namespace import itrim::*

set W 38.88
begin itrim_latch $W
set yL $itrim::band1_y
set yU $itrim::band2_y

# Wire classes: tail current (hi) and follower current (fo).
set m1hi 2.4; set m2hi 1.2
set m1fo 1.4; set m2fo 0.7

# npn13G2 (Nx = 1) terminals relative to the device origin (devices/README.md).
set cb 1.01   ;# collector bar bottom (Metal1, x +-0.925, up to 1.25)
set by -1.14  ;# base bar centre (Metal1, x +-0.975)
set eb -0.785 ;# emitter pad (Metal2, x +-0.925) bottom
set et 0.77   ;# and top

# ---- Devices --------------------------------------------------------------------------
# Lower band, pitch 5.8 um: neighbouring rings coincide.
set x7 7.2; set x5 13.0; set x6 18.8; set x8 24.6; set x9 30.4
foreach {name x} [list XQ7 $x7 XQ5 $x5 XQ6 $x6 XQ8 $x8 XQ9 $x9] {
    place npn13G2_nx1 $name $x $yL
}
# Upper band.
set x1 3.6; set x2 9.4; set x4 15.2; set x3 21.0
foreach {name x} [list XQ1 $x1 XQ2 $x2 XQ4 $x4 XQ3 $x3] {
    place npn13G2_nx1 $name $x $yU
}
# Resistors (rppd; origin at the lower-left of the body, end contacts 0.13 to 0.43 um
# beyond it, Metal1 from 0.02 um inside each side).
set yR 3.2 ;# lower ends overlap the VEE rail
place rppd_w2p5_l2p5 XRE 0.6 $yR
set xrf1 34.3; set xrf2 36.62
place rppd_w1p5_l13 XRF1 $xrf1 $yR
place rppd_w1p5_l13 XRF2 $xrf2 $yR
set yRL 20.4
place rppd_w3_l1p5 XRL2 [expr {$x1 - 1.5}] $yRL
place rppd_w3_l1p5 XRL1 [expr {$x2 - 1.5}] $yRL

set ybL [expr {$yL + $by}]; set ybU [expr {$yU + $by}]
set ycL [expr {$yL + $cb}]; set ycU [expr {$yU + $cb}]
set ebL [expr {$yL + $eb}]; set ebU [expr {$yU + $eb}]
set vcc_in [expr {$itrim::site_h - $itrim::rail_w + 0.14}]

# ---- Tail: XQ7 c = nt, b = VBIAS, e = ne; RE from ne to VEE ---------------------------------
# Base to the VBIAS track: Via1 and Via2 left of the device.
set xvb [expr {$x7 - 1.4}]
seg metal1 0.24 [expr {$xvb - 0.15}] $ybL [expr {$x7 - 0.9}] $ybL
via1 $xvb $ybL
via2 $xvb $ybL
# Emitter to RE's upper end: a Metal2 strap over the emitter pad, six cuts onto a Metal1
# plate over RE's end contact.
set yne 6.1
set yret [expr {$yR + 2.5 + 0.13}]
rect metal1 0.62 $yret 3.08 [expr {$yret + 1.0}]
via1_array 1.85 [expr {$yret + 0.35}] 3 2
seg metal2 $m2hi 1.25 $yne $x7 $yne
# nt: a Metal2 bus over the lower band, from XQ7's collector to the clock pair's emitters.
set ynt 7.9
rect metal1 [expr {$x7 - $m1hi / 2}] $ycL [expr {$x7 + $m1hi / 2}] [expr {$ynt + 0.6}]
via1_array $x7 $ynt 3 2
seg metal2 $m2hi [expr {$x7 - $m1hi / 2}] $ynt [expr {$x6 + 0.65}] $ynt
foreach x [list $x5 $x6] {
    rect metal2 [expr {$x - 0.65}] $ebL [expr {$x + 0.65}] [expr {$ynt + $m2hi / 2}]
}

# ---- Clock pair: XQ5 c = nd, b = CK; XQ6 c = nh, b = CKN ------------------------------------
set ybus 10.4
set ybus_t [expr {$ybus + $m1hi / 2}]
rect metal1 [expr {$x5 - 1.4}] $ycL [expr {$x5 + 0.9}] $ybus_t
rect metal1 [expr {$x6 - $m1hi / 2}] $ycL [expr {$x6 + $m1hi / 2}] $ybus_t
# CK and CKN pins on adjacent tracks between the two devices, below the nt bus.
set kck 32
set xck [track $kck]; set xckn [track [expr {$kck + 1}]]
pin_stripe CK $kck [expr {$ybL - 0.15}] 6.9 input
pin_stripe CKN [expr {$kck + 1}] [expr {$ybL - 0.15}] 6.9 input
seg metal1 0.24 [expr {$x5 + 0.9}] $ybL [expr {$xck + 0.15}] $ybL
via1 $xck $ybL 0.005
seg metal1 0.24 [expr {$xckn - 0.15}] $ybL [expr {$x6 - 0.9}] $ybL
via1 $xckn $ybL 0.005

# ---- Data and hold pairs ------------------------------------------------------------------
# nd bus: XQ1.e, XQ2.e, XQ5.c; nh bus: XQ4.e, XQ3.e, XQ6.c (Metal1). The emitter pads come
# down in Metal2 as wide as the pad, six cuts onto the bus.
seg metal1 $m1hi [expr {$x1 - 0.925}] $ybus [expr {$x5 + 0.9}] $ybus
seg metal1 $m1hi [expr {$x4 - 0.925}] $ybus [expr {$x3 + 0.925}] $ybus
foreach x [list $x1 $x2 $x4 $x3] {
    rect metal2 [expr {$x - 0.925}] [expr {$ybus - 0.4}] [expr {$x + 0.925}] [expr {$ebU + 0.2}]
    via1_array $x $ybus 3 2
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

# Q and QN buses (Metal2) over the upper band.
set yqn 17.6; set yq 19.2
set kq 56
set xqpin [track $kq]; set xqnpin [track [expr {$kq + 1}]]
set xq8b [expr {$x8 + 1.9}]; set xq9b [expr {$x9 + 1.9}]
seg metal2 $m2hi [expr {$x1 - $m1hi / 2}] $yqn [expr {$xq9b + 0.15}] $yqn
seg metal2 $m2hi [expr {$x2 - $m1hi / 2}] $yq [expr {$xqpin + 0.105}] $yq
# Collectors: Metal1 stubs as wide as the tail current needs, six cuts onto their bus.
# XQ1 (QN) and XQ2 (Q) go on up to the lower ends of RL2 and RL1 above them.
set yrlb [expr {$yRL - 0.13}]
foreach {x ytop yvia} [list $x1 $yrlb $yqn $x2 $yrlb $yq $x4 [expr {$yq + 0.6}] $yq $x3 [expr {$yqn + 0.6}] $yqn] {
    rect metal1 [expr {$x - $m1hi / 2}] $ycU [expr {$x + $m1hi / 2}] $ytop
    via1_array $x $yvia 3 2
}
# Hold pair bases: XQ4.b = QN, XQ3.b = Q, by Metal1 lines right of the devices.
foreach {x ybto} [list $x4 $yqn $x3 $yq] {
    set xv [expr {$x + 1.7}]
    seg metal1 0.24 [expr {$x + 0.9}] $ybU [expr {$xv + 0.15}] $ybU
    seg metal1 0.3 $xv $ybU $xv [expr {$ybto + 0.15}]
    via1 $xv $ybto
}
# Q and QN pins on adjacent tracks: Q above the Q bus, QN below the QN bus.
pin_stripe Q $kq [expr {$yq - 0.6}] 21.5 output
pin_stripe QN [expr {$kq + 1}] 15.3 [expr {$yqn + 0.6}] output

# Load resistors: lower ends on the collector stubs, upper ends to VCC as wide as the resistor.
foreach x [list $x1 $x2] {
    rect metal1 [expr {$x - 1.48}] [expr {$yRL + 1.5 + 0.13}] [expr {$x + 1.48}] $vcc_in
}

# ---- Followers: XQ8 b = Q, e = QE; XQ9 b = QN, e = QEN; collectors to VCC ------------------
foreach {x xb ybto} [list $x8 $xq8b $yq $x9 $xq9b $yqn] {
    seg metal1 0.24 [expr {$x + 0.9}] $ybL [expr {$xb + 0.15}] $ybL
    seg metal1 0.3 $xb $ybL $xb [expr {$ybto + 0.15}]
    via1 $xb $ybto
    rect metal1 [expr {$x - $m1fo / 2}] $ycL [expr {$x + $m1fo / 2}] $vcc_in
}
# QE: XQ8's emitter up (Metal2), across at yqe, up to a plate over RF1's upper end.
# QEN: XQ9's emitter up, across at yqen (below yqe), up to RF2's upper end.
set yqe 13.2; set yqen 12.0
set yrft [expr {$yR + 13 + 0.13}]
set xrf1c [expr {$xrf1 + 0.75}]; set xrf2c [expr {$xrf2 + 0.75}]
rect metal2 [expr {$x8 - $m2fo / 2}] $ebL [expr {$x8 + $m2fo / 2}] [expr {$yqe + $m2fo / 2}]
seg metal2 $m2fo [expr {$x8 - $m2fo / 2}] $yqe [expr {$xrf1c + $m2fo / 2}] $yqe
rect metal2 [expr {$x9 - $m2fo / 2}] $ebL [expr {$x9 + $m2fo / 2}] [expr {$yqen + $m2fo / 2}]
set kqe 59
seg metal2 $m2fo [expr {[track [expr {$kqe + 1}]] - 0.34}] $yqen [expr {$xrf2c + $m2fo / 2}] $yqen
foreach {xr xc ylow} [list $xrf1 $xrf1c $yqe $xrf2 $xrf2c $yqen] {
    rect metal1 [expr {$xr + 0.02}] $yrft [expr {$xr + 1.48}] [expr {$yrft + 1.07}]
    via1_array $xc [expr {$yrft + 0.62}] 2 2
    seg metal2 $m2fo $xc $ylow $xc [expr {$yrft + 0.97}]
}
# QE and QEN pins on adjacent tracks: QE above its run, QEN below its run.
pin_stripe QE $kqe $yqe 15.2 output
pin_stripe QEN [expr {$kqe + 1}] 10.0 $yqen output

finish
quit -noprompt
