#!/usr/bin/env tclsh

set bench meta
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] .. char grid.tcl]
source [file join [file dirname [info script]] .. char search.tcl]
bench_env
if {$argc > 1 || ($argc == 1 && $argv ne "growth")} { die "usage: meta.tcl \[growth\]" }
set cell itrim_dff
if {[info exists ::env(SIGNOFF_CORNER)]} { set corner $::env(SIGNOFF_CORNER) } else { set corner "" }

# SETTINGS
# Clock and data edges as in the dff bench
set edge_ps 14
# Setup and hold by the characteriser's search, finer than the Liberty's
set constraint_slews [list $edge_ps]
set steps 10
# The balance offset: bisection of the data edge against the clock edge over the bracket
set balance_steps 30
# Offsets from the balance in s, on both sides
set decades {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17}
# Each run ends this long (ps) after the clock edge, and a run whose output pair is closer
# than least_swing (V) at its end is undecided.
set resolve_ps 300
set least_swing 0.15
# Growth: the master's collectors held apart by growth_start (V) at the operating point with
# the master holding, released at once, and the growth fitted from growth_lo to growth_hi (V)
set growth_start 1e-4
set growth_lo 1e-3
set growth_hi 1e-2
set growth_ps 200
# Largest time step (ps). At 1 ps a 3 ps constant leaves 7 points between 1 and 10 mV.
set growth_step 0.1
# and ln of the difference must stay this close to a line
set growth_bend 0.05
set jobs 2

set subckts [read_netlist [list $cell itrim_latch itrim_bias]]
set cdir $dir
set high_l1 [level l1 hi]; set low_l1 [level l1 lo]

# DECKS
# itrim_dff with the fanout-of-four load of the dff bench: Q QN on the data pairs of four
# latches clocked twisted, QE QEN on the clock pairs of four more.
proc load_text {} {
    set common {VBIAS vbias VCC vcc VEE vee}
    set t ""
    for {set i 1} {$i <= 4} {incr i} {
        append t [instance xld$i itrim_latch [dict merge $common \
            [list D q DN qn CK ckn CKN ck Q ld${i}q QN ld${i}qn QE ld${i}qe QEN ld${i}qen]]]
        append t [instance xlc$i itrim_latch [dict merge $common \
            [list D lh DN ll CK qe CKN qen Q lc${i}q QN lc${i}qn QE lc${i}qe QEN lc${i}qen]]]
    }
    return $t
}
set vectors {v(ck) v(ckn) v(d) v(dn) v(q) v(qn) v(qe) v(qen) v(xdut.mq) v(xdut.mqn)}
proc sources {ck d} {
    return "[pair_source ck ck ckn [level l2 lo] [level l2 hi] {*}$ck 17][pair_source d d dn $::low_l1 $::high_l1 {*}$d 17]"
}
proc deck_text {name sources tstop extra {step 1}} {
    set t "* $name: $::cell at $::corner, fanout-of-four load (written by benches/meta.tcl)\n"
    append t ".include $::header\n.include $::netlist\n[options]"
    append t "Vvcc vcc 0 $::vdd\nVvee vee 0 0\n[bias_cell]"
    append t "Vlh lh vee $::high_l1\nVll ll vee $::low_l1\n" $sources
    append t [instance xdut $::cell {D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen VBIAS vbias VCC vcc VEE vee}]
    append t [load_text] $extra
    append t [control]
    append t "tran ${step}p ${tstop}p 0 ${step}p\n"
    append t "wrdata out.txt [join $::vectors { }]\nquit\n.endc\n.end\n"
    return $t
}
# The characteriser's search calls write_deck with a load, which the fanout stands in for.
proc write_deck {name cell ck d load tstop {step ""}} {
    if {$step ne ""} { die "the meta bench steps no VBIAS" }
    return [put_deck $name [deck_text $name [sources $ck $d] $tstop $::start_ic]]
}
proc put_deck {name text} {
    set folder [file join $::cdir runs $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set f [open [file join $folder deck.cir] w]; puts -nonewline $f $text; close $f
    return [file join $folder deck.cir]
}
proc data {name} { return [file join $::cdir runs $name out.txt] }
proc tried_json {tried} {
    return [json_list [lmap tr $tried { format {[%.17g, %s]} [lindex $tr 0] [expr {[lindex $tr 1] ? "true" : "false"}] }]]
}

# GROWTH
# The master holds (CK high, sources held from the operating point on) with its collectors
# apart by growth_start, and a conductance that holds them there at the operating point is
# gone from the first picosecond on. D sits at its crossing: held at 1, the leakage of the
# master's opaque data pair moved the latch's balance by about 0.1 mV at ss, as much as
# growth_start.
set decks {}; set items {}
foreach sign {1 -1} {
    set name g[expr {$sign > 0 ? "p" : "n"}]
    set v0 [expr {$sign * $growth_start}]
    set extra "Bhold xdut.mq xdut.mqn I = (v(xdut.mq) - v(xdut.mqn) - ($v0)) * (time < 1e-12 ? 1 : 0)\n"
    set mid [expr {($high_l1 + $low_l1) / 2.0}]
    set held "Vck ck vee [level l2 hi]\nVck_n ckn vee [level l2 lo]\nVd d vee $mid\nVd_n dn vee $mid\n"
    lappend decks [put_deck $name [deck_text $name $held $growth_ps $extra $growth_step]]
    lappend items [list [data $name] [format {{"out": ["v(xdut.mq)", "v(xdut.mqn)"], "from": %.6g, "lo": %g, "hi": %g, "bend": %g}} \
                                          [ps 1] $growth_lo $growth_hi $growth_bend]]
}
pool $decks
set growth [measure growth $items itrim.meta]

if {$argv eq "growth"} {
    puts [report itrim.meta grown $growth]
    exit 0
}

# OPERATING POINT
# Every search and sweep run starts with each pair at its crossing, so all share one
# operating point, and each run holds its circuit nodes there with .ic. Left to itself the
# operating point took 1500 to 1700 iterations, most of a run's time, and at ss the npn13G2
# thermal limiting met a NaN on the way even from .nodeset values.
set start_ic ""
lassign [constraint_stim flop setup 1 $edge_ps $edge_ps 0 0] ck d
set name op
set text [deck_text $name [sources $ck $d] 0 ""]
regsub {tran [^\n]*\nwrdata [^\n]*\n} $text "option numdgt=15\nop\nprint all\n" text
set log [spice op.cir $text]
foreach {- node value} [regexp -all -line -inline {^(\S+) = (\S+)$} $log] {
    # device-internal nodes and branch currents are not circuit nodes
    if {[regexp {^[a-z0-9_.]+$} $node] && [string is double -strict $value]} {
        append start_ic ".ic v($node)=$value\n"
    }
}
if {[regexp -all {\n} $start_ic] < 100} { die "the operating point gave [regexp -all {\n} $start_ic] node voltages" }

# SETUP AND HOLD
# Least passing offsets of the characteriser's search (itrim.char.judge and bisect)
set chains [constraints $cell flop]
set items [lmap ch $chains { dict with ch { format {{"type": "%s", "dsense": %d, "tried": %s}} $type $dsense [tried_json $tried] } }]
puts [report itrim.meta constraints [json_list $items]]

# BALANCE
# The data edge x ps before the clock's, from the setup stimulus of the search. A run
# passes when the flip-flop takes the new value, and itrim.char.bisect checks that the runs
# hold one boundary.
set e $constraint_edge
set tstop [expr {$e + $resolve_ps}]
proc balance_deck {name dsense x} {
    lassign [constraint_stim flop setup $dsense $::edge_ps $::edge_ps $x 0] ck d
    return [put_deck $name [deck_text $name [sources $ck $d] $::tstop $::start_ic]]
}
set side_spec [format {{"out": ["v(q)", "v(qn)"], "at": %.6g, "least": %g}} [ps $tstop] $least_swing]
set search {}
foreach dsense {1 -1} { lappend search [dict create dsense $dsense lo [lindex $bracket 0] hi [lindex $bracket 1] tried {}] }
for {set step 0} {$step < $balance_steps} {incr step} {
    set decks {}; set items {}
    foreach s $search {
        dict with s {
            set x [expr {($lo + $hi) / 2.0}]
            set name b[expr {$dsense > 0 ? "r" : "f"}]-$step
            lappend decks [balance_deck $name $dsense $x]
            lappend items [list [data $name] $side_spec]
        }
    }
    pool $decks
    set sides {}
    foreach {- v} [regexp -all -inline {"side": (-?1)} [measure side $items itrim.meta]] { lappend sides $v }
    if {[llength $sides] != [llength $search]} { die "itrim.meta side gave [llength $sides] sides for [llength $search] runs" }
    set next {}
    foreach s $search v $sides {
        dict with s {
            set x [expr {($lo + $hi) / 2.0}]
            set new [expr {$v == $dsense}]
            lappend tried [list $x $new]
            if {$new} { set hi $x } else { set lo $x }
        }
        lappend next $s
    }
    set search $next
}

# SWEEP
# Offsets from the balance on both sides: early data takes the new value, late data keeps
# the old one.
set decks {}; set items {}; set runs {}
foreach s $search {
    dict with s {
        lassign [report itrim.meta balance [tried_json $tried]] xb width
        puts [format "# D %s: balance %.17g ps before the clock edge, bracket %.3g ps" \
                  [expr {$dsense > 0 ? "rising" : "falling"}] $xb $width]
        foreach off $decades {
            foreach side {1 -1} {
                set x [expr {$xb + $side * $off * 1e12}]
                set name s[expr {$dsense > 0 ? "r" : "f"}][expr {$side > 0 ? "e" : "l"}]-$off
                lappend decks [balance_deck $name $dsense $x]
                lappend items [list [data $name] [format {{"ref": ["v(ck)", "v(ckn)"], "from": %.6g, "out": ["v(q)", "v(qn)"], "to": %.6g, "least": %g}} \
                                                      [ps [expr {$e - 50}]] [ps $tstop] $least_swing]]
                lappend runs [format {{"dsense": %d, "side": %d, "offset": %s}} $dsense $side $off]
            }
        }
    }
}
pool $decks
set delays [measure resolve $items itrim.meta]

# FITS
# fits.json is also the datasheet plot's input.
set fits [format {{"runs": %s, "delays": %s, "growth": %s}} [json_list $runs] $delays $growth]
set f [open [file join $dir fits.json] w]; puts $f $fits; close $f
puts [report itrim.meta fit $fits]
