source magic/draw_lib.tcl
namespace import itrim::*

# Variants master and slave draw itrim_latch_m and itrim_latch_s, the two latches of
# itrim_dff (circuit in cells/itrim_dff/itrim_dff.spice). Both have their hold pair at
# Nx = 2: at Nx = 1 the pair runs its 2.7 mA (ss) in high injection, and the kit's area
# mismatch then upsets a held value (doc/design_review.rst, S10). The master has no
# followers, which would load nothing there, and its XQ6 is Nx = 2 so that it opens only
# after the slave has closed (S2). The slave's followers are Nx = 2 with 1.5 times the
# current, which wins back the clock-to-Q that the larger hold pair costs without lowering QE.
if {![info exists variant]} { set variant latch }
if {$variant ni {latch master slave}} { error "unknown variant $variant" }
set master [expr {$variant eq "master"}]
set slave [expr {$variant eq "slave"}]
set W [expr {$slave ? 47.52 : 38.88}]
begin [dict get {latch itrim_latch master itrim_latch_m slave itrim_latch_s} $variant] $W
set yL $itrim::band1_y
set yU $itrim::band2_y

# WIRE CLASSES
# Widths for the tail current (hi, up to 3.2 mA at 3.63 V, 125 C) and a follower's current
# (fo, up to 1.6 mA), with nine and four Via1 cuts (SG13G2 Process Specification, section
# 2.15). doc/template.md, section 4, has the table.
set m1hi 3.2; set m2hi 1.6
set m1fo 1.6; set m2fo 0.8

# npn13G2 Nx = 1 terminals from the device origin (devices/README.md)
set cb 1.01   ;# collector bar bottom, Metal1 x +-0.925, top 1.25
set by -1.14  ;# base bar centre, Metal1 x +-0.975
set eb -0.785 ;# emitter pad bottom, Metal2 x +-0.925
set et 0.77   ;# emitter pad top

# DEVICES
# An Nx = 2 device reaches s2 further right than Nx = 1, and its bars with it.
set s2 1.85
set hold_nx [expr {$variant eq "latch" ? 1 : 2}]
set follower_nx [expr {$slave ? 2 : 1}]
# Lower band, 5.8 um pitch (rings coincide)
set x7 7.2; set x5 13.0; set x6 18.8
# The slave's followers stand right of the hold pair's XQ3, whose base riser they clear.
if {$slave} { set x8 28.1; set x9 [expr {$x8 + 5.8 + $s2}] } else { set x8 24.6; set x9 30.4 }
foreach {name x} [list XQ7 $x7 XQ5 $x5 XQ6 $x6 XQ8 $x8 XQ9 $x9] {
    if {$master && $name in {XQ8 XQ9}} continue
    # The master's XQ6 (Nx = 2) reaches 1.85 um further right, into XQ8's place.
    set nx [expr {$master && $name eq "XQ6" ? 2 : ($name in {XQ8 XQ9} ? $follower_nx : 1)}]
    place npn13G2_nx$nx $name $x $yL
}
# Upper band
set x1 3.6; set x2 9.4; set x4 15.2
set sh [expr {$hold_nx == 2 ? $s2 : 0}]
set x3 [expr {$x4 + 5.8 + $sh}]
foreach {name x} [list XQ1 $x1 XQ2 $x2 XQ4 $x4 XQ3 $x3] {
    place npn13G2_nx[expr {$name in {XQ3 XQ4} ? $hold_nx : 1}] $name $x $yU
}
# Resistors
# An rppd origin is the lower-left corner of its body. The end contacts lie 0.13 to 0.43 um
# beyond the body, with Metal1 starting 0.02 um in from each side.
set lre 1.77; set lrf 9.66; set lrl 1.46
set yR 3.2 ;# lower ends overlap the VEE rail
# RE is placed 0.44 um from the left edge to keep abutment clean. Its SalBlock (0.2 um
# beyond the body) then ends 0.24 um inside the cell, and two abutted cells' SalBlocks
# stand 0.48 um apart against 0.42 um for Sal.b and 0.31 um for pSD.b and EXTB.b. Its pSD
# ends 0.43 um short of XQ7's ring (doc/design_review.rst, S9).
set wre 2.8
set xre 0.44
place rppd_w2p8_l1p77 XRE $xre $yR
# Follower pull-downs
if {$slave} {
    set rf rppd_w2p2_l9p5; set wrf 2.2; set lrf 9.5
    set xrf1 [expr {$x9 + 3.15 + $s2 + 0.75}]; set xrf2 [expr {$xrf1 + $wrf + 0.82}]
} else {
    set rf rppd_w1p5_l9p66; set wrf 1.5
    set xrf1 34.3; set xrf2 36.62
}
if {!$master} {
    place $rf XRF1 $xrf1 $yR
    place $rf XRF2 $xrf2 $yR
}
# Loads over XQ1 and XQ2
# The slave's loads have the same resistance on a larger body, as its Q and QN carry two
# Nx = 2 bases, which signoff's lef check weighs against the rppd body on the net
# (doc/template.md, section 3, item 7). RL1 then moves right to keep 0.82 um from RL2.
set yRL 20.4
if {$slave} {
    set rl rppd_w5p4_l1p805; set wrl 5.4; set lrl 1.805
    set xrl2 [expr {$x1 - $wrl / 2}]; set xrl1 [expr {$xrl2 + $wrl + 0.82}]
} else {
    set rl rppd_w4p5_l1p46; set wrl 4.5
    set xrl2 [expr {$x1 - 2.25}]; set xrl1 [expr {$x2 - 2.25}]
}
place $rl XRL2 $xrl2 $yRL
place $rl XRL1 $xrl1 $yRL

# Terminal heights per band
set ybL [expr {$yL + $by}]; set ybU [expr {$yU + $by}]
set ycL [expr {$yL + $cb}]; set ycU [expr {$yU + $cb}]
set ebL [expr {$yL + $eb}]; set ebU [expr {$yU + $eb}]
set vcc_in [expr {$itrim::site_h - $itrim::rail_w + 0.14}]

# TAIL SOURCE
# XQ7 base to the VBIAS track
set xvb [expr {$x7 - 1.4}]
seg metal1 0.24 [expr {$xvb - 0.15}] $ybL [expr {$x7 - 0.9}] $ybL
via1 $xvb $ybL
via2 $xvb $ybL
# XQ7 emitter to the upper end of RE
# The lowest row of the nine cuts stands over RE's end contact, so the 1.35 um high Metal1
# plate carries current only sideways (doc/template.md, section 4, gives its limit).
set yne 5.6
set yret [expr {$yR + $lre + 0.13}]
set xrec [expr {$xre + $wre / 2}]
rect metal1 [expr {$xre + 0.02}] $yret [expr {$xre + $wre - 0.02}] [expr {$yne + 0.85}]
via1_array $xrec $yne 3 3
seg metal2 $m2hi [expr {$xrec - 0.7}] $yne $x7 $yne
# nt bus, XQ7 collector to clock pair
set ynt 8.0
rect metal1 [expr {$x7 - $m1hi / 2}] $ycL [expr {$x7 + $m1hi / 2}] [expr {$ynt + 0.7}]
via1_array $x7 $ynt 3 3
seg metal2 $m2hi [expr {$x7 - $m1hi / 2}] $ynt [expr {$x6 + $m2hi / 2}] $ynt
foreach x [list $x5 $x6] {
    rect metal2 [expr {$x - $m2hi / 2}] $ebL [expr {$x + $m2hi / 2}] [expr {$ynt + $m2hi / 2}]
}

# CLOCK PAIR
set ybus 10.6
set ybus_t [expr {$ybus + $m1hi / 2}]
# XQ5's collector widens to the left only, as the nh bus starts 0.375 um to its right.
rect metal1 [expr {$x5 + 0.9 - $m1hi}] $ycL [expr {$x5 + 0.9}] $ybus_t
# The master's XQ6 strap covers its whole collector bar.
rect metal1 [expr {$x6 - $m1hi / 2}] $ycL [expr {$x6 + $m1hi / 2 + ($master ? $s2 : 0)}] $ybus_t
# CK and CKN pins between XQ5 and XQ6
set kck 32
set xck [track $kck]; set xckn [track [expr {$kck + 1}]]
pin_stripe CK $kck [expr {$ybL - 0.15}] 6.9 input
pin_stripe CKN [expr {$kck + 1}] [expr {$ybL - 0.15}] 6.9 input
seg metal1 0.24 [expr {$x5 + 0.9}] $ybL [expr {$xck + 0.15}] $ybL
via1 $xck $ybL 0.005
seg metal1 0.24 [expr {$xckn - 0.15}] $ybL [expr {$x6 - 0.9}] $ybL
via1 $xckn $ybL 0.005

# DATA AND HOLD PAIRS
# nd and nh buses (Metal1)
seg metal1 $m1hi [expr {$x1 - 0.925}] $ybus [expr {$x5 + 0.9}] $ybus
seg metal1 $m1hi [expr {$x4 - 0.925}] $ybus [expr {$x3 + 0.925 + $sh}] $ybus
# Emitter pads down to the buses
foreach x [list $x1 $x2 $x4 $x3] {
    rect metal2 [expr {$x - 0.925}] [expr {$ybus - 0.615}] [expr {$x + 0.925}] [expr {$ebU + 0.2}]
    via1_array $x $ybus 3 3
}
# D and DN pins between XQ1 and XQ2
set kd 12
set xd [track $kd]; set xdn [track [expr {$kd + 1}]]
pin_stripe D $kd 11.0 [expr {$ybU + 0.15}] input
pin_stripe DN [expr {$kd + 1}] 11.0 [expr {$ybU + 0.15}] input
seg metal1 0.24 [expr {$x1 + 0.9}] $ybU [expr {$xd + 0.15}] $ybU
via1 $xd $ybU 0.005
seg metal1 0.24 [expr {$xdn - 0.15}] $ybU [expr {$x2 - 0.9}] $ybU
via1 $xdn $ybU 0.005

# Q and QN buses (Metal2)
set yqn 17.4; set yq 19.3
# The Q and QN pins stand clear of an Nx = 2 XQ3.
set kq [expr {$hold_nx == 2 ? 61 : 56}]
set xqpin [track $kq]; set xqnpin [track [expr {$kq + 1}]]
set sf [expr {$follower_nx == 2 ? $s2 : 0}]
set xq8b [expr {$x8 + 1.9 + $sf}]; set xq9b [expr {$x9 + 1.9 + $sf}]
# Without followers the QN bus ends at its pin
set xqnend [expr {$master ? [track [expr {$kq + 1}]] + 0.105 : $xq9b + 0.15}]
seg metal2 $m2hi [expr {$x1 - $m1hi / 2}] $yqn $xqnend $yqn
set xqend [expr {$slave ? max($xqpin + 0.105, $xq8b + 0.15) : $xqpin + 0.105}]
seg metal2 $m2hi [expr {$x2 - $m1hi / 2}] $yq $xqend $yq
# Collector stubs, XQ1 and XQ2 up to the loads. A hold pair stub covers its whole collector
# bar, which alone is too narrow for the far emitter's half of the tail.
set yrlb [expr {$yRL - 0.13}]
foreach {x ytop yvia wide} [list $x1 $yrlb $yqn 0 $x2 $yrlb $yq 0 $x4 [expr {$yq + 0.7}] $yq $sh $x3 [expr {$yqn + 0.7}] $yqn $sh] {
    rect metal1 [expr {$x - $m1hi / 2}] $ycU [expr {$x + $m1hi / 2 + $wide}] $ytop
    via1_array $x $yvia 3 3
}
# Hold pair bases, XQ4 to QN and XQ3 to Q
foreach {x ybto} [list $x4 $yqn $x3 $yq] {
    set xv [expr {$x + $m1hi / 2 + 0.4 + $sh}]
    seg metal1 0.24 [expr {$x + 0.9}] $ybU [expr {$xv + 0.15}] $ybU
    seg metal1 0.3 $xv $ybU $xv [expr {$ybto + 0.15}]
    via1 $xv $ybto
}
# Q pin above its bus, QN pin below its bus
pin_stripe Q $kq [expr {$yq - 0.6}] 21.5 output
pin_stripe QN [expr {$kq + 1}] 15.3 [expr {$yqn + 0.6}] output

# Loads up to VCC
foreach xr [list $xrl2 $xrl1] {
    rect metal1 [expr {$xr + 0.02}] [expr {$yRL + $lrl + 0.13}] [expr {$xr + $wrl - 0.02}] $vcc_in
}

if {$master} {
    finish
    quit -noprompt
}

# FOLLOWERS
# The slave's followers carry up to 2.41 mA at 3.63 V, 125 C (doc/template.md, section 4):
# collector straps over the whole bar, wider emitter runs and eight cuts.
if {$slave} {
    set m1fo 4.0; set m2fo 1.4; set fo_left 1.0; set cuts {4 2}
} else {
    set fo_left [expr {$m1fo / 2}]; set cuts {2 2}
}
# XQ8 base to Q and XQ9 base to QN, collectors to VCC
foreach {x xb ybto} [list $x8 $xq8b $yq $x9 $xq9b $yqn] {
    seg metal1 0.24 [expr {$x + 0.9}] $ybL [expr {$xb + 0.15}] $ybL
    seg metal1 0.3 $xb $ybL $xb [expr {$ybto + 0.15}]
    via1 $xb $ybto
    rect metal1 [expr {$x - $fo_left}] $ycL [expr {$x - $fo_left + $m1fo}] $vcc_in
}
# QE and QEN runs to the upper ends of RF1 and RF2
# The slave's QEN run passes under RF1's head, so it lies lower. The slave's lower row of
# cuts stands over the head's contacts, and the plate carries only the upper row's half of
# the current down to them.
set yqe 13.2; set yqen [expr {$slave ? 11.0 : 12.0}]
set yrfv [expr {$slave ? 0.355 : 0.62}]
set yrft [expr {$yR + $lrf + 0.13}]
set xrf1c [expr {$xrf1 + $wrf / 2}]; set xrf2c [expr {$xrf2 + $wrf / 2}]
rect metal2 [expr {$x8 - $m2fo / 2}] $ebL [expr {$x8 + $m2fo / 2}] [expr {$yqe + $m2fo / 2}]
seg metal2 $m2fo [expr {$x8 - $m2fo / 2}] $yqe [expr {$xrf1c + $m2fo / 2}] $yqe
rect metal2 [expr {$x9 - $m2fo / 2}] $ebL [expr {$x9 + $m2fo / 2}] [expr {$yqen + $m2fo / 2}]
set kqe [expr {$slave ? 66 : 59}]
seg metal2 $m2fo [expr {[track [expr {$kqe + 1}]] - 0.34}] $yqen [expr {$xrf2c + $m2fo / 2}] $yqen
foreach {xr xc ylow} [list $xrf1 $xrf1c $yqe $xrf2 $xrf2c $yqen] {
    rect metal1 [expr {$xr + 0.02}] $yrft [expr {$xr + $wrf - 0.02}] [expr {$yrft + 1.07}]
    via1_array $xc [expr {$yrft + $yrfv}] {*}$cuts
    seg metal2 $m2fo $xc $ylow $xc [expr {$yrft + ($slave ? $yrfv : 0.97)}]
}
# QE pin above its run, QEN pin below its run
pin_stripe QE $kqe $yqe 15.2 output
pin_stripe QEN [expr {$kqe + 1}] 10.0 $yqen output

finish
quit -noprompt
