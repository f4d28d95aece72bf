# itrim_latch: layout of the ECL D-latch with emitter-follower outputs, placed from the
# coordinates below. Run by `make mag` (Magic batch, from the project's root); writes
# cells/itrim_latch/itrim_latch.mag. Coordinates are in um; the circuit and its values are
# in itrim_latch.spice.
#
# The same script draws itrim_latch_m, the master latch of itrim_dff, when
# cells/itrim_latch_m/draw.tcl sets `variant master` and sources it: no followers (XQ8,
# XQ9, RF1, RF2 and the QE QEN pins are left out: in the flip-flop the master's followers
# would load nothing), and the hold-side clock device XQ6 drawn with Nx = 2. Its larger
# emitter takes the clock pair's current at equal CK and CKN, so the master is transparent
# only once its CKN input (the flip-flop's CK) is VT ln 2 (18 mV at 25 C) below its CK
# input: at the flip-flop's falling clock edge the slave holds before the master opens
# (doc/review.md, "Found while writing the speed benches"). Its circuit is in
# cells/itrim_dff/itrim_dff.spice.
#
# Floorplan (x right, y up; doc/template.md has the template numbers):
#   y 23.46-26.46  VCC rail (Metal1)
#   y 20.0 -22.3   load resistors RL2 (QN, above XQ1) and RL1 (Q, above XQ2)
#   y 17.4, 19.3   QN and Q buses (Metal2) over the upper band
#   upper band     XQ1 XQ2 (data), XQ4 XQ3 (hold): one shared npn13G2 ring
#   y 10.6         nd and nh buses (Metal1); D DN pins above, CK CKN pins below
#   y 8.0          nt bus (Metal2)
#   lower band     XQ7 (tail), XQ5 XQ6 (clock), XQ8 XQ9 (followers): one shared ring;
#                  RE left of it, RF1 RF2 (vertical) right of it
#   y 3.36-5.46    VBIAS track (Metal3)
#   y 0-3.0        VEE rail (Metal1) with ptap1 ties
#
# Current density (SG13G2 Process Specification, section 2.15: Metal1 1 mA/um, Metal2
# 2 mA/um, Via1 0.4 mA a cut, rppd 1.2 mA/um): wires that carry the tail current, up to
# 3.2 mA (3.63 V, 125 C), are 3.2 um of Metal1 or 1.6 um of Metal2 with nine Via1 cuts; the
# followers' wires, up to 1.6 mA, are 1.6 um of Metal1 or 0.8 um of Metal2 with four cuts.
# doc/template.md has the table.
source magic/draw_lib.tcl
namespace import itrim::*

if {![info exists variant]} { set variant latch }
if {$variant ni {latch master}} { error "unknown variant $variant" }
set master [expr {$variant eq "master"}]
set W 38.88
begin [expr {$master ? "itrim_latch_m" : "itrim_latch"}] $W
set yL $itrim::band1_y
set yU $itrim::band2_y

# Wire classes: tail current (hi) and follower current (fo).
set m1hi 3.2; set m2hi 1.6
set m1fo 1.6; set m2fo 0.8

# npn13G2 (Nx = 1) terminals relative to the device origin (devices/README.md).
set cb 1.01   ;# collector bar bottom (Metal1, x +-0.925, up to 1.25)
set by -1.14  ;# base bar centre (Metal1, x +-0.975)
set eb -0.785 ;# emitter pad (Metal2, x +-0.925) bottom
set et 0.77   ;# and top

# ---- Devices --------------------------------------------------------------------------
# Lower band, pitch 5.8 um: neighbouring rings coincide.
set x7 7.2; set x5 13.0; set x6 18.8; set x8 24.6; set x9 30.4
foreach {name x} [list XQ7 $x7 XQ5 $x5 XQ6 $x6 XQ8 $x8 XQ9 $x9] {
    if {$master && $name in {XQ8 XQ9}} continue
    # The master's XQ6 (Nx = 2) reaches 1.85 um further right, into XQ8's place.
    place [expr {$master && $name eq "XQ6" ? "npn13G2_nx2" : "npn13G2_nx1"}] $name $x $yL
}
# Upper band.
set x1 3.6; set x2 9.4; set x4 15.2; set x3 21.0
foreach {name x} [list XQ1 $x1 XQ2 $x2 XQ4 $x4 XQ3 $x3] {
    place npn13G2_nx1 $name $x $yU
}
# Resistors (rppd; origin at the lower-left of the body, end contacts 0.13 to 0.43 um
# beyond it, Metal1 from 0.02 um inside each side).
# Body lengths (um) of RE, RF and RL, as in the variants' names and itrim_latch.spice.
set lre 1.77; set lrf 9.66; set lrl 1.46
set yR 3.2 ;# lower ends overlap the VEE rail
# RE (2.8 um wide) starts 0.44 um in from the left edge: its SalBlock (0.2 um beyond the
# body) stays 0.24 um inside the cell, so that two cells' stand 0.48 um apart (Sal.b:
# 0.42 um; pSD.b and EXTB.b, 0.31 um, hold too), and its pSD ends 0.43 um short of XQ7's
# ring's.
set wre 2.8
set xre 0.44
place rppd_w2p8_l1p77 XRE $xre $yR
set xrf1 34.3; set xrf2 36.62
if {!$master} {
    place rppd_w1p5_l9p66 XRF1 $xrf1 $yR
    place rppd_w1p5_l9p66 XRF2 $xrf2 $yR
}
set yRL 20.4
place rppd_w4p5_l1p46 XRL2 [expr {$x1 - 2.25}] $yRL
place rppd_w4p5_l1p46 XRL1 [expr {$x2 - 2.25}] $yRL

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
# Emitter to RE's upper end: a Metal2 strap over the emitter pad, nine cuts onto a Metal1
# plate over RE's end contact. The cuts' lowest row stands over the contact, so the plate
# carries the current sideways only, from the contact's ends to the cuts: at most 1.0 mA
# each side across the plate's 1.35 um height. RE itself: 3.2 mA over 2.8 um, 1.14 mA/um.
set yne 5.6
set yret [expr {$yR + $lre + 0.13}]
set xrec [expr {$xre + $wre / 2}]
rect metal1 [expr {$xre + 0.02}] $yret [expr {$xre + $wre - 0.02}] [expr {$yne + 0.85}]
via1_array $xrec $yne 3 3
seg metal2 $m2hi [expr {$xrec - 0.7}] $yne $x7 $yne
# nt: a Metal2 bus over the lower band, from XQ7's collector to the clock pair's emitters.
set ynt 8.0
rect metal1 [expr {$x7 - $m1hi / 2}] $ycL [expr {$x7 + $m1hi / 2}] [expr {$ynt + 0.7}]
via1_array $x7 $ynt 3 3
seg metal2 $m2hi [expr {$x7 - $m1hi / 2}] $ynt [expr {$x6 + $m2hi / 2}] $ynt
foreach x [list $x5 $x6] {
    rect metal2 [expr {$x - $m2hi / 2}] $ebL [expr {$x + $m2hi / 2}] [expr {$ynt + $m2hi / 2}]
}

# ---- Clock pair: XQ5 c = nd, b = CK; XQ6 c = nh, b = CKN ------------------------------------
set ybus 10.6
set ybus_t [expr {$ybus + $m1hi / 2}]
# XQ5's collector widens to the left only: the nh bus starts 0.375 um right of it.
rect metal1 [expr {$x5 + 0.9 - $m1hi}] $ycL [expr {$x5 + 0.9}] $ybus_t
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
# down in Metal2 as wide as the pad, nine cuts onto the bus.
seg metal1 $m1hi [expr {$x1 - 0.925}] $ybus [expr {$x5 + 0.9}] $ybus
seg metal1 $m1hi [expr {$x4 - 0.925}] $ybus [expr {$x3 + 0.925}] $ybus
foreach x [list $x1 $x2 $x4 $x3] {
    rect metal2 [expr {$x - 0.925}] [expr {$ybus - 0.615}] [expr {$x + 0.925}] [expr {$ebU + 0.2}]
    via1_array $x $ybus 3 3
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
set yqn 17.4; set yq 19.3
set kq 56
set xqpin [track $kq]; set xqnpin [track [expr {$kq + 1}]]
set xq8b [expr {$x8 + 1.9}]; set xq9b [expr {$x9 + 1.9}]
# Without followers the QN bus ends at the QN pin.
set xqnend [expr {$master ? [track [expr {$kq + 1}]] + 0.105 : $xq9b + 0.15}]
seg metal2 $m2hi [expr {$x1 - $m1hi / 2}] $yqn $xqnend $yqn
seg metal2 $m2hi [expr {$x2 - $m1hi / 2}] $yq [expr {$xqpin + 0.105}] $yq
# Collectors: Metal1 stubs as wide as the tail current needs, nine cuts onto their bus.
# XQ1 (QN) and XQ2 (Q) go on up to the lower ends of RL2 and RL1 above them.
set yrlb [expr {$yRL - 0.13}]
foreach {x ytop yvia} [list $x1 $yrlb $yqn $x2 $yrlb $yq $x4 [expr {$yq + 0.7}] $yq $x3 [expr {$yqn + 0.7}] $yqn] {
    rect metal1 [expr {$x - $m1hi / 2}] $ycU [expr {$x + $m1hi / 2}] $ytop
    via1_array $x $yvia 3 3
}
# Hold pair bases: XQ4.b = QN, XQ3.b = Q, by Metal1 lines right of the devices, 0.25 um
# clear of the collector stubs.
foreach {x ybto} [list $x4 $yqn $x3 $yq] {
    set xv [expr {$x + $m1hi / 2 + 0.4}]
    seg metal1 0.24 [expr {$x + 0.9}] $ybU [expr {$xv + 0.15}] $ybU
    seg metal1 0.3 $xv $ybU $xv [expr {$ybto + 0.15}]
    via1 $xv $ybto
}
# Q and QN pins on adjacent tracks: Q above the Q bus, QN below the QN bus.
pin_stripe Q $kq [expr {$yq - 0.6}] 21.5 output
pin_stripe QN [expr {$kq + 1}] 15.3 [expr {$yqn + 0.6}] output

# Load resistors: lower ends on the collector stubs, upper ends to VCC as wide as the resistor.
foreach x [list $x1 $x2] {
    rect metal1 [expr {$x - 2.23}] [expr {$yRL + $lrl + 0.13}] [expr {$x + 2.23}] $vcc_in
}

if {$master} {
    finish
    quit -noprompt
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
set yrft [expr {$yR + $lrf + 0.13}]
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
