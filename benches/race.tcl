#!/usr/bin/env tclsh

set bench race
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] .. char grid.tcl]
source [file join [file dirname [info script]] .. char search.tcl]
bench_env
if {$argc != 0} { die "usage: race.tcl" }
set cell itrim_dff
if {![info exists ::env(SIGNOFF_CORNER)] || ![dict exists $corners $::env(SIGNOFF_CORNER)]} {
    die "SIGNOFF_CORNER names no corner of char/grid.tcl"
}
set corner $::env(SIGNOFF_CORNER)

# SETTINGS
# Events 500 ps apart: D = 1, CK rises, D falls while CK is high, CK falls, CK rises, D rises
# while CK is high, CK falls, CK rises.
set event_ps 500
set data_edge_ps 14
set step_ps 1
# Q is read from settle_ps after a rising clock crossing to the start of the next rising edge
set settle_ps 200

set subckts [read_netlist [list $cell itrim_latch itrim_bias]]

# CLOCK EDGE
# Both clock edges take the slowest 20 to 80 % time that the corner's Liberty allows on CK and CKN.
set lib [file join [file dirname [info script]] .. lib [dict get $corners $corner lib].lib]
if {[catch {exec python3 -m itrim.race edge $lib --cell $cell --pins CK CKN 2>@1} out]} { die "itrim.race edge: $out" }
set clock_edge [value $out clock_edge_ps]
puts $out

# SOURCES
set t(ck_up1) [expr {1 * $event_ps}]
set t(d_down) [expr {2 * $event_ps}]
set t(ck_down1) [expr {3 * $event_ps}]
set t(ck_up2) [expr {4 * $event_ps}]
set t(d_up) [expr {5 * $event_ps}]
set t(ck_down2) [expr {6 * $event_ps}]
set t(ck_up3) [expr {7 * $event_ps}]
set tstop [expr {8 * $event_ps}]
set ck [list 0 [list [list $t(ck_up1) $clock_edge 1] [list $t(ck_down1) $clock_edge -1] [list $t(ck_up2) $clock_edge 1] \
                    [list $t(ck_down2) $clock_edge -1] [list $t(ck_up3) $clock_edge 1]]]
set d [list 1 [list [list $t(d_down) $data_edge_ps -1] [list $t(d_up) $data_edge_ps 1]]]
set sources "[pair_source ck ck ckn [level l2 lo] [level l2 hi] {*}$ck][pair_source d d dn [level l1 lo] [level l1 hi] {*}$d]"

# DECK
# Q QN drive the data pair of one itrim_latch clocked twisted, as a following master would
# be, and QE QEN the clock pair of another.
set common {VBIAS vbias VCC vcc VEE vee}
set text "* itrim_dff storing at a $clock_edge ps falling clock edge, $corner (written by benches/race.tcl)\n"
append text ".include $header\n.include $netlist\n[options]"
append text "Vvcc vcc 0 $vdd\nVvee vee 0 0\n[bias_cell]"
append text "Vlh lh vee [level l1 hi]\nVll ll vee [level l1 lo]\n" $sources
append text [instance xdut $cell [dict merge $common {D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen}]]
append text [instance xld itrim_latch [dict merge $common {D q DN qn CK ckn CKN ck Q ldq QN ldqn QE ldqe QEN ldqen}]]
append text [instance xlc itrim_latch [dict merge $common {D lh DN ll CK qe CKN qen Q lcq QN lcqn QE lcqe QEN lcqen}]]
append text [control]
append text "tran ${step_ps}p ${tstop}p 0 ${step_ps}p\n"
append text "wrdata race.txt v(ck) v(ckn) v(d) v(dn) v(q) v(qn) v(xdut.mq) v(xdut.mqn)\nquit\n.endc\n.end\n"
spice race.cir $text

# STORED VALUES
# Each value taken at a rising edge must hold through the falling edge that follows, up to
# the next rising edge.
proc window {from to expect} {
    return [format %.6g:%.6g:%d [ps [expr {$from + $::settle_ps}]] [ps [expr {$to - [half $::clock_edge]}]] $expect]
}
set held [list [window $t(ck_up1) $t(ck_up2) 1] [window $t(ck_up2) $t(ck_up3) -1]]
lappend held [format %.6g:%.6g:1 [ps [expr {$t(ck_up3) + $settle_ps}]] [ps $tstop]]
if {[catch {exec python3 -m itrim.race judge [file join $dir race.txt] --out v(q) v(qn) --held {*}$held 2>@1} out]} {
    die "itrim.race judge: $out"
}
puts $out
