# POOL
# Runs every deck of the list, `jobs` at a time, each in its own folder. A failed run stops
# the characteriser.
proc pool {decks} {
    set ::queue $decks
    set ::active 0
    set ::failed ""
    while {[llength $::queue] || $::active} {
        while {$::active < $::jobs && [llength $::queue] && $::failed eq ""} {
            set deck [lindex $::queue 0]
            set ::queue [lrange $::queue 1 end]
            set here [pwd]
            cd [file dirname $deck]
            set chan [open "|ngspice -b [file tail $deck] 2>@1" r]
            cd $here
            fconfigure $chan -blocking 0
            set ::pool_out($chan) ""
            fileevent $chan readable [list pool_read $chan $deck]
            incr ::active
        }
        if {$::failed ne "" && !$::active} break
        vwait ::tick
    }
    if {$::failed ne ""} { die $::failed }
}
proc pool_read {chan deck} {
    append ::pool_out($chan) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} err]
    set text $::pool_out($chan)
    unset ::pool_out($chan)
    set log [file rootname $deck].log
    set f [open $log w]; puts -nonewline $f $text; close $f
    if {$rc && $::failed eq ""} {
        set ::failed "ngspice failed on $deck: [string range $err 0 300] (see $log)"
    } elseif {[set m [spice_failure $text]] ne "" && $::failed eq ""} {
        set ::failed "ngspice on $deck: $m"
    }
    incr ::active -1
    set ::tick 1
}

# Runs itrim.char on a list of {file spec} jobs and returns the list of results.
proc measure {cmd items {module itrim.char}} {
    return [report $module $cmd "\[[join [lmap it $items {format {{"file": %s, "spec": %s}} [json_str [lindex $it 0]] [lindex $it 1]}] ,\n]\]"]
}
# Runs MODULE CMD on a JSON text written to a file of its own
proc report {module cmd json} {
    set path [file join $::cdir measure-[incr ::measure_count].json]
    set f [open $path w]; puts $f $json; close $f
    if {[catch {exec python3 -m $module $cmd $path 2>@1} out]} { die "$module $cmd: $out" }
    return $out
}
proc json_str {s} { return "\"[string map {\\ \\\\ \" \\\"} $s]\"" }
proc json_list {l} { return "\[[join $l {, }]\]" }
# An object from a flat list of quoted keys and values
proc json_obj {kv} { return "\{[join [lmap {k v} $kv { string cat $k {: } $v }] {, }]\}" }

# SOURCES
# Preparing edges, in ps
set prep 10
proc ps {x} { return [expr {$x * 1e-12}] }
proc half {slew} { return [expr {$slew / 0.6 / 2.0}] }
# Volts of a drive level, from the levels below vdd in grid.tcl
proc level {which side} {
    lassign [set ::$which] lo hi
    return [format %.6g [expr {$::vdd - ($side eq "hi" ? $hi : $lo)}]]
}

# A pair of PWL sources from lo to hi. Each edge is {time slew_ps sense}: the P source
# crosses the middle at `time` (ps), with a linear ramp whose 20 to 80 % time is slew_ps.
# Times are written to `digits` significant figures.
proc pair_source {name p n lo hi start edges {digits 6}} {
    # The operating point has every pair at its crossing, so that each HBT starts with the
    # self-heating of a toggling path, which lasts for the whole run. The pair leaves it in
    # 10 ps.
    set pts [list 0 [format %.6g [expr {($lo + $hi) / 2.0}]] 10p [expr {$start ? $hi : $lo}]]
    set level $start
    foreach e $edges {
        lassign $e t slew sense
        if {($sense > 0) == $level} { die "source $name: edge at $t ps does not change its level" }
        set half [expr {$slew / 0.6 / 2.0}]
        set from [expr {$level ? $hi : $lo}]
        set to [expr {$level ? $lo : $hi}]
        lappend pts [format %.${digits}gp [expr {$t - $half}]] $from [format %.${digits}gp [expr {$t + $half}]] $to
        set level [expr {!$level}]
    }
    set pn {}
    foreach {t v} $pts { lappend pn $t [expr {$hi + $lo - $v}] }
    return "V$name $p vee PWL([join $pts { }])\nV${name}_n $n vee PWL([join $pn { }])\n"
}

# CONSTRAINTS
# Each chain searches one offset by bisection over the bracket, a fixed number of steps.
# A run stores correctly when the output pair settles on the right side and crosses as it
# should, at most `pushout` ps later than in the search's reference run (itrim.char.judge).
# The offset is in ps:
# for setup, the data crossing before the clock's; for hold, after it.
#
# A chain is {type dsense sc sd}: type setup or hold, dsense the data edge (1 rises), sc and
# sd the clock and data edges. constraint_stim returns {ck d tstop spec ref_time final}, the
# last two for the chain's reference run.
set constraint_edge 400
proc constraint_stim {kind type dsense sc sd x ref_delay} {
    set e $::constraint_edge
    set p $::prep
    if {$kind eq "flop"} {
        # Q is set to the old value (the one the data edge leaves), then the clock rises at E
        set old [expr {$dsense > 0 ? 0 : 1}]
        set ck [list 1 [list [list 40 $p -1] [list 140 $p 1] [list 260 $p -1] [list $e $sc 1]]]
        if {$type eq "setup"} {
            set d [list $old [list [list [expr {$e - $x}] $sd $dsense]]]
            set final [expr {$dsense > 0 ? 1 : -1}]
        } else {
            # the new value is set before the clock, and the data edge returns to the old one
            set d [list [expr {1 - $old}] [list [list 200 $p [expr {-$dsense}]] [list [expr {$e + $x}] $sd $dsense]]]
            set final [expr {$dsense > 0 ? -1 : 1}]
        }
        set ref_time [ps $e]
        set fields [format {"crossings": 1, "ref_time": %.6g, "ref_delay": %.6g} $ref_time $ref_delay]
    } else {
        # transparent from the start; the clock falls at E and the latch holds
        set old [expr {$dsense > 0 ? 0 : 1}]
        set ck [list 1 [list [list $e $sc -1]]]
        if {$type eq "setup"} {
            set d [list $old [list [list [expr {$e - $x}] $sd $dsense]]]
            set final [expr {$dsense > 0 ? 1 : -1}]
            set ref_time [ps [expr {$e - $x}]]
            set fields [format {"crossings": 1, "ref_time": %.6g, "ref_delay": %.6g} $ref_time $ref_delay]
        } else {
            set d [list $old [list [list [expr {$e + $x}] $sd $dsense]]]
            set final [expr {$dsense > 0 ? -1 : 1}]
            set ref_time 0
            set fields {"crossings": 0, "ref_time": 0, "ref_delay": 0}
        }
    }
    set spec [format {{"out": ["v(q)", "v(qn)"], "from": %.6g, "to": %.6g, "final": %d, "pushout": %.6g, "least_swing": 0.15, %s}} \
                  [ps 300] [ps [expr {$e + 150}]] $final [ps $::pushout] $fields]
    return [list $ck $d [expr {$e + 160}] $spec $ref_time $final]
}

proc constraints {cell kind} {
    set chains {}
    foreach type {setup hold} {
        foreach dsense {1 -1} {
            foreach sc $::constraint_slews {
                foreach sd $::constraint_slews {
                    lappend chains [dict create type $type dsense $dsense sc $sc sd $sd ref 0 \
                                        lo [lindex $::bracket 0] hi [lindex $::bracket 1] tried {}]
                }
            }
        }
    }
    # The reference delay of each chain that judges a crossing: the same run with the data
    # edge far from the clock (ref_offset), so that the cell's history is the same.
    set decks {}; set items {}
    foreach ch $chains {
        dict with ch {
            if {$kind eq "latch" && $type eq "hold"} continue
            set name c-$type-[expr {$dsense > 0 ? "r" : "f"}]-s$sc-d$sd-ref
            lassign [constraint_stim $kind $type $dsense $sc $sd $::ref_offset 0] ck d tstop - ref_time final
            lappend decks [write_deck $name $cell $ck $d $::constraint_load $tstop]
            lappend items [list [data $name] [format {{"out": ["v(q)", "v(qn)"], "from": %.6g, "to": %.6g, "ref_time": %.6g, "sense": %d}} \
                                                  [ps 300] [ps [expr {$::constraint_edge + 150}]] $ref_time $final]]
        }
    }
    pool $decks
    set refs [regexp -all -inline {"delay": [^\}]+} [measure cross $items]]
    if {[llength $refs] != [llength $items]} { die "itrim.char cross gave [llength $refs] delays for [llength $items] runs" }
    set k 0; set next {}
    foreach ch $chains {
        if {!($kind eq "latch" && [dict get $ch type] eq "hold")} {
            dict set ch ref [string trim [lindex [split [lindex $refs $k] :] 1]]
            incr k
        }
        lappend next $ch
    }
    set chains $next
    for {set step 0} {$step < $::steps} {incr step} {
        set decks {}; set items {}
        foreach ch $chains {
            dict with ch {
                set x [expr {($lo + $hi) / 2.0}]
                set name c-$type-[expr {$dsense > 0 ? "r" : "f"}]-s$sc-d$sd-$step
                lassign [constraint_stim $kind $type $dsense $sc $sd $x $ref] ck d tstop spec
                lappend decks [write_deck $name $cell $ck $d $::constraint_load $tstop]
                lappend items [list [data $name] $spec]
            }
        }
        pool $decks
        set verdicts [json_bools [measure judge $items]]
        if {[llength $verdicts] != [llength $chains]} { die "itrim.char judge gave [llength $verdicts] verdicts for [llength $chains] runs" }
        set next {}
        foreach ch $chains ok $verdicts {
            dict with ch {
                set x [expr {($lo + $hi) / 2.0}]
                lappend tried [list $x $ok]
                if {$ok} { set hi $x } else { set lo $x }
            }
            lappend next $ch
        }
        set chains $next
    }
    return $chains
}

# The pass verdicts of a judge result, in order
proc json_bools {text} {
    set out {}
    foreach m [regexp -all -inline {"pass": (true|false)} $text] {
        if {$m in {true false}} { lappend out [expr {$m eq "true"}] }
    }
    return $out
}
