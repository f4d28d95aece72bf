#!/usr/bin/env tclsh
set bench char
source [file join [file dirname [info script]] .. benches lib.tcl]
source [file join [file dirname [info script]] grid.tcl]
source [file join [file dirname [info script]] search.tcl]

# ARGUMENTS
set opts [dict create -corner "" -out "" -netlists "" -jobs 1 -grid ""]
set cells {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $opts $a]} {
        if {$i + 1 >= $argc} { die "$a wants a value" }
        dict set opts $a [lindex $argv [incr i]]
    } elseif {[string match -* $a]} {
        die "unknown option $a"
    } else {
        lappend cells $a
    }
}
dict with opts {}
# A test may narrow the grid with a file of its own
if {${-grid} ne ""} { source ${-grid} }
if {![dict exists $corners ${-corner}]} { die "unknown corner '${-corner}': want one of [dict keys $corners]" }
if {${-out} eq "" || ${-netlists} eq ""} { die "usage: char.tcl -corner tt|ss -out DIR -netlists DIR \[-jobs N\] \[-grid FILE\] CELL..." }
if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} { die "-jobs must be a positive integer" }
if {![llength $cells]} { die "no cell given" }
foreach c $cells { if {![dict exists $kinds $c]} { die "no characterisation plan for $c" } }
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set" }
# The kit's .spiceinit finds its models through PDK, which may name another kit.
set ::env(PDK) ihp-sg13g2
set corner ${-corner}
set jobs ${-jobs}
set vdd [dict get $corners $corner vdd]
file mkdir ${-out}
set top [file normalize ${-out}]

# HEADER AND NETLIST
# The header is the one signoff gives the benches at this corner.
proc write_header {path} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set h "* $::corner\n"
    foreach {file section} [dict get $::corners $::corner models] {
        append h ".lib $models/$file $section\n"
    }
    append h ".include $models/sg13g2_bondpad.lib\n.option seed=1 \n"
    append h ".temp [dict get $::corners $::corner temp]\n.param vdd=$::vdd\n"
    set f [open $path w]; puts -nonewline $f $h; close $f
}

# The netlist file holds the cell under test and the bias cell.
proc write_netlist {path cell} {
    set text ""
    foreach c [lsort -unique [list $cell itrim_bias]] {
        set src [file join ${::-netlists} $c.spice]
        if {![file readable $src]} { die "cannot read the extracted netlist $src (run make extracted)" }
        set f [open $src]; append text [read $f] \n; close $f
    }
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# DECKS
set ports_map {D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen VBIAS vbiasd VCC vccd VEE vee}
set vectors {v(ck) v(ckn) v(d) v(dn) v(q) v(qn) v(qe) v(qen) v(vbiasd) i(vvccd) i(vd) i(vd_n) i(vck) i(vck_n) i(vstep)}

# One deck in its own folder: the cell under test between the bench supplies, VBIAS from
# the library's bias cell through a step source (0 V unless a run steps it), the clock and
# data pairs, and `load` fF on each output.
proc write_deck {name cell ck d load tstop {step ""}} {
    set folder [file join $::cdir runs $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set t "* $name: $cell at $::corner (written by char/char.tcl)\n.include $::header\n.include $::netlist\n[options]"
    append t "Vvcc vcc 0 $::vdd\nVvccd vccd 0 $::vdd\nVvee vee 0 0\n[bias_cell]"
    if {$step eq ""} { set step "0" } else { set step "PWL($step)" }
    append t "Vstep vbiasd vbias $step\n"
    append t [pair_source ck ck ckn [level l2 lo] [level l2 hi] {*}$ck]
    append t [pair_source d d dn [level l1 lo] [level l1 hi] {*}$d]
    append t [instance xdut $cell $::ports_map]
    foreach o {q qn qe qen} { append t "C$o $o vee ${load}f\n" }
    append t [control]
    append t "tran 1p ${tstop}p 0 1p\n"
    append t "wrdata out.txt [join $::vectors { }]\nquit\n.endc\n.end\n"
    set f [open [file join $folder deck.cir] w]; puts -nonewline $f $t; close $f
    return [file join $folder deck.cir]
}
proc data {name} { return [file join $::cdir runs $name out.txt] }

# STIMULI
# Each returns {ck d tstop events ref}: the clock and data sources as pair_source arguments
# {start edges}, the stop time, the measured events {time sense} of the reference pair and
# that pair. A measured edge follows `dwell` ps in the state it leaves, so that floating
# nodes settle.
# flop: Q is set to 0, rises at E1 and falls at E2
proc flop_table {slew} {
    set e1 [expr {150 + $::dwell}]; set e2 [expr {$e1 + $::window + $::dwell}]
    set ck [list 1 [list [list 50 $::prep -1] [list 150 $::prep 1] [list [expr {$e1 - 200}] $::prep -1] \
                     [list $e1 $slew 1] [list [expr {$e2 - 200}] $::prep -1] [list $e2 $slew 1]]]
    set d [list 0 [list [list [expr {$e1 - 250}] $::prep 1] [list [expr {$e2 - 250}] $::prep -1]]]
    return [list $ck $d [expr {$e2 + $::window}] [list [list $e1 1] [list $e2 1]] {v(ck) v(ckn)}]
}
# latch, clock arc: transparent on D = 0, then the latch opens at E1 on D = 1 and at E2 on
# D = 0
proc latch_clock_table {slew} {
    set e1 [expr {100 + $::dwell}]; set e2 [expr {$e1 + $::window + $::dwell}]
    set ck [list 1 [list [list 100 $::prep -1] [list $e1 $slew 1] [list [expr {$e1 + $::window}] $::prep -1] \
                     [list $e2 $slew 1]]]
    set d [list 0 [list [list [expr {$e1 - 250}] $::prep 1] [list [expr {$e2 - 250}] $::prep -1]]]
    return [list $ck $d [expr {$e2 + $::window}] [list [list $e1 1] [list $e2 1]] {v(ck) v(ckn)}]
}
# latch, data arc: transparent; D rises at E1 and falls at E2
proc latch_data_table {slew} {
    set e1 $::dwell; set e2 [expr {$e1 + $::window + $::dwell}]
    set ck [list 1 {}]
    set d [list 0 [list [list $e1 $slew 1] [list $e2 $slew -1]]]
    return [list $ck $d [expr {$e2 + $::window}] [list [list $e1 1] [list $e2 -1]] {v(d) v(dn)}]
}

# TABLES
proc tables {cell arc stim} {
    set decks {}; set items {}
    foreach s $::slews {
        lassign [$stim $s] ck d tstop events ref
        foreach c $::loads {
            set name $arc-s$s-c$c
            lappend decks [write_deck $name $cell $ck $d $c $tstop]
            set ev [lmap e $events {
                lassign $e t sense
                format {[%.6g, %.6g, %d]} [ps [expr {$t - [half $s] - 30}]] [ps [expr {$t + $::window}]] $sense
            }]
            set spec [format {{"ref": %s, "events": %s, "outputs": {"Q": ["v(q)", "v(qn)"], "QE": ["v(qe)", "v(qen)"]}, "pins": {"Q": ["Q", "QN"], "QE": ["QE", "QEN"]}, "least_swing": 0.15}} \
                          [json_list [lmap v $ref {json_str $v}]] [json_list $ev]]
            lappend items [list [data $name] $spec]
        }
    }
    pool $decks
    return [measure point $items]
}

# PINS
# Capacitance of each input as charge over swing, in the state of signoff's own decks and
# over its window, with the pin's settled current before and after the edge taken off: D and
# DN with CK held high, CK and CKN with D held at 0 and at 1. VBIAS is stepped by
# vbias_step through the step source. Leakage is the mean supply current of the cell at
# rest in each stored state.
proc pins {cell} {
    set s $::pin_slew
    set w0 $::energy_before; set w1 $::energy_after
    set gap [expr {$w0 + $w1 + 200}]
    set e1 400; set e2 [expr {$e1 + $gap}]; set e3 [expr {$e2 + $gap}]
    set tstop [expr {$e3 + $w1 + 50}]
    set prep [list [list 40 $::prep -1] [list 140 $::prep 1]]
    set win [lmap e [list $e1 $e2] { format {[%.6g, %.6g, %.6g]} [ps [expr {$e - $w0}]] [ps $e] [ps [expr {$e + $w1}]] }]
    set decks {}; set items {}
    # D edges at e1 and e2 with CK high
    set ck [list 1 $prep]
    set d [list 0 [list [list $e1 $s 1] [list $e2 $s -1]]]
    lappend decks [write_deck pins-d $cell $ck $d [lindex $::loads 0] $tstop]
    lappend items [list [data pins-d] [format {{"charges": {"D": ["i(vd)", %s], "DN": ["i(vd_n)", %s]}}} [json_list $win] [json_list $win]]]
    # CK falls at e1 and rises at e2, with D = 0 and D = 1; VBIAS steps at e3
    set h [half $s]
    set step "0 0 [format %.6gp [expr {$e3 - $h}]] 0 [format %.6gp [expr {$e3 + $h}]] [format %.6g $::vbias_step]"
    set vwin [format {[%.6g, %.6g, %.6g]} [ps [expr {$e3 - $w0}]] [ps $e3] [ps [expr {$e3 + $w1}]]]
    foreach dl {0 1} {
        set ck [list 1 [concat $prep [list [list $e1 $s -1] [list $e2 $s 1]]]]
        set d [list $dl {}]
        lappend decks [write_deck pins-ck$dl $cell $ck $d [lindex $::loads 0] $tstop $step]
        lappend items [list [data pins-ck$dl] [format {{"charges": {"CK": ["i(vck)", %s], "CKN": ["i(vck_n)", %s], "VBIAS": ["i(vstep)", [%s]]}}} [json_list $win] [json_list $win] $vwin]]
    }
    pool $decks
    set charges [measure charge $items]
    # Leakage and the VBIAS swing from the same runs
    set items {}
    foreach dl {0 1} {
        set spec [format {{"mean": {"vcc": ["i(vvccd)", %.6g, %.6g]}, "swing": {"vbias": ["v(vbiasd)", %.6g, %.6g]}}} \
                      [ps [expr {$e1 - 200}]] [ps [expr {$e1 - 100}]] [ps [expr {$e3 - $w0}]] [ps [expr {$e3 + $w1}]]]
        lappend items [list [data pins-ck$dl] $spec]
    }
    set supply [measure supply $items]
    return [format {{"charges": %s, "supply": %s, "swing": {"D": %.6g, "CK": %.6g}}} $charges $supply \
                [expr {[lindex $::l1 0] - [lindex $::l1 1]}] [expr {[lindex $::l2 0] - [lindex $::l2 1]}]]
}

# ENERGY
# One run of each arc at the first constraint slew and load, its events energy_before +
# energy_after apart, as signoff's window is. The supply current of the cell alone is
# integrated over each window; itrim/liberty.py subtracts leakage and the loads' charge.
proc energy {cell arc stim} {
    set s $::pin_slew; set c $::constraint_load
    lassign [$stim $s] ck d tstop events ref
    # Stretch the run so that the first event's window holds no other edge: every edge after
    # E1 moves by one shift, which puts the earliest of them (a preparing edge, or E2 less
    # its window) 20 ps past the window's end.
    lassign [lindex $events 0] e1; lassign [lindex $events 1] e2
    set first [expr {$e2 - $::energy_before}]
    foreach e [concat [lindex $ck 1] [lindex $d 1]] {
        lassign $e t sl
        set t0 [expr {$t - [half $sl]}]
        if {$t > $e1 && $t0 < $first} { set first $t0 }
    }
    set shift [expr {max(0, $e1 + $::energy_after + 20 - $first)}]
    set move [list apply {{edges from shift} {
        lmap e $edges { lassign $e t sl sn; if {$t > $from} { set t [expr {$t + $shift}] }; list $t $sl $sn }
    }}]
    set ck [list [lindex $ck 0] [{*}$move [lindex $ck 1] $e1 $shift]]
    set d [list [lindex $d 0] [{*}$move [lindex $d 1] $e1 $shift]]
    set tstop [expr {$e2 + $shift + $::energy_after + 50}]
    set name energy-$arc
    pool [list [write_deck $name $cell $ck $d $c $tstop]]
    # Each event's window is split at its edge, and each part has the settled current of its
    # own state: just before the edge, and the last 200 ps of the window.
    set ints {}; set means {}
    foreach e [list $e1 [expr {$e2 + $shift}]] k {1 2} {
        set w0 [expr {$e - $::energy_before}]; set w1 [expr {$e + $::energy_after}]
        lappend ints [json_str e${k}a] [format {["i(vvccd)", %.6g, %.6g]} [ps $w0] [ps $e]]
        lappend ints [json_str e${k}b] [format {["i(vvccd)", %.6g, %.6g]} [ps $e] [ps $w1]]
        lappend means [json_str r${k}a] [format {["i(vvccd)", %.6g, %.6g]} [ps $w0] [ps [expr {$e - [half $s] - 10}]]]
        lappend means [json_str r${k}b] [format {["i(vvccd)", %.6g, %.6g]} [ps [expr {$w1 - 200}]] [ps $w1]]
    }
    set spec [json_obj [list [json_str integral] [json_obj $ints] [json_str mean] [json_obj $means]]]
    return [measure supply [list [list [data $name] $spec]]]
}

# MAIN
foreach cell $cells {
    set kind [dict get $kinds $cell]
    set cdir [file join $top $cell]
    file delete -force $cdir
    file mkdir $cdir
    set header [file join $cdir header.spice]
    set netlist [file join $cdir cells.spice]
    write_header $header
    write_netlist $netlist $cell
    set subckts [read_netlist]
    set t0 [clock milliseconds]
    # table runs, by arc
    set arcs [expr {$kind eq "flop" ? {clock flop_table} : {clock latch_clock_table data latch_data_table}}]
    set json_tables {}
    foreach {arc stim} $arcs { lappend json_tables "\"$arc\": [tables $cell $arc $stim]" }
    set pins_json [pins $cell]
    set energy_json {}
    foreach {arc stim} $arcs { lappend energy_json "\"$arc\": [energy $cell $arc $stim]" }
    set cons {}
    foreach ch [constraints $cell $kind] {
        dict with ch {
            set tried_json [json_list [lmap tr $tried { format {[%.6g, %s]} [lindex $tr 0] [expr {[lindex $tr 1] ? "true" : "false"}] }]]
            lappend cons [format {{"type": "%s", "dsense": %d, "clock_slew": %s, "data_slew": %s, "ref_delay": %s, "tried": %s}} $type $dsense $sc $sd $ref $tried_json]
        }
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open [file join $top $cell.json] w]
    puts $f [format {{"cell": "%s", "kind": "%s", "corner": "%s", "vdd": %s, "temp": %s, "slews": %s, "loads": %s, "constraint_slews": %s, "constraint_load": %s, "max_transition": %s, "pushout": %s, "energy_slew": %s, "energy_before": %s, "energy_after": %s, "tables": {%s}, "pins": %s, "energy": {%s}, "constraints": %s}} \
        $cell $kind $corner $vdd [dict get $corners $corner temp] [json_list $slews] [json_list $loads] \
        [json_list $constraint_slews] $constraint_load $max_transition $pushout $pin_slew \
        $energy_before $energy_after [join $json_tables {, }] $pins_json \
        [join $energy_json {, }] [json_list $cons]]
    close $f
    puts "char: $cell at $corner, [llength [glob -directory [file join $cdir runs] *]] runs in [format %.1f $wall] s"
}
