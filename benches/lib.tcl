proc die {msg} { puts stderr "$::bench: $msg"; exit 1 }

# BENCH LEVELS
# S, the nominal single-ended swing
set swing 0.3

# ENVIRONMENT
proc bench_env {} {
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($var)] || $::env($var) eq ""} { die "$var is not set" }
    }
    set ::header [file normalize $::env(SIGNOFF_HEADER)]
    set ::netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set ::dir $::env(SIGNOFF_DIR)
    set ::vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $::vdd]} { die "SIGNOFF_VDD is not a number: $::vdd" }
    foreach f [list $::header $::netlist] { if {![file readable $f]} { die "cannot read $f" } }
    file mkdir $::dir
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { die "cannot read the kit's .spiceinit" }
    file copy -force $spiceinit [file join $::dir .spiceinit]
    # Set PDK explicitly, because the kit's .spiceinit finds the models through it and the
    # inherited value names another kit.
    set ::env(PDK) ihp-sg13g2
}

# NETLIST
# Returns a dict of cells with ports, hbts (npn13G2 as name c b e), subs (name model
# nodes) and body (the lines, to compare copies). Names and nets are lowered, as ngspice
# does. A cell of NEED that the netlist lacks stops the bench.
proc read_netlist {{need {}}} {
    set f [open $::netlist]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out [dict create]
    set cur ""
    foreach line $lines {
        set t [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $t]} continue
        set head [lindex $t 0]
        if {$head eq ".subckt"} {
            set cur [lindex $t 1]
            if {[dict exists $out $cur]} {
                set first [dict get $out $cur]
                set cur "$cur again"
            }
            dict set out $cur [dict create ports [lrange [regexp -all -inline {\S+} $line] 2 end] hbts {} subs {} body {}]
            continue
        }
        if {$cur eq ""} continue
        if {$head eq ".ends"} {
            # With --schematic, signoff gives the latch twice, once under the DFF that places
            # it. ngspice keeps the first copy without a word, so a second copy must match it.
            if {[string match "* again" $cur]} {
                set name [lindex $cur 0]
                if {[dict get $out $cur] ne $first} { die "subcircuit $name is defined twice, differently" }
                dict unset out $cur
            }
            set cur ""
            continue
        }
        if {![string match {\**} $head]} { dict with out $cur { lappend body $t } }
        if {![string match x* $head]} continue
        # Model precedes the first name=value
        set n [llength $t]
        for {set i 1} {$i < $n} {incr i} { if {[string first = [lindex $t $i]] >= 0} break }
        set model [lindex $t [expr {$i - 1}]]
        set nodes [lrange $t 1 [expr {$i - 2}]]
        if {$model eq "npn13g2"} {
            if {[llength $nodes] != 4} { die "npn13G2 instance with [llength $nodes] nodes: $line" }
            dict with out $cur { lappend hbts [list $head {*}[lrange $nodes 0 2]] }
        } else {
            dict with out $cur { lappend subs [list $head $model $nodes] }
        }
    }
    foreach c $need {
        if {![dict exists $out $c]} { die "the netlist has no $c" }
    }
    return $out
}

# Instance line in port order
proc instance {name cell map} {
    if {![dict exists $::subckts $cell]} { die "the netlist has no subcircuit $cell" }
    set nodes {}
    foreach p [dict get $::subckts $cell ports] {
        if {![dict exists $map $p]} { die "the bench has no net for port $p of $cell" }
        lappend nodes [dict get $map $p]
    }
    return "$name [join $nodes { }] $cell\n"
}

# The library's bias cell on the bench's vbias net. VCC must be the bench supply, not a
# DUT's measuring source, so that the DUT's supply current stays its own.
proc bias_cell {} {
    if {![dict exists $::subckts itrim_bias]} { die "the netlist has no itrim_bias, the bias cell" }
    return [instance xbias itrim_bias {VBIAS vbias VCC vcc VEE vee}]
}

# Tail collector current vectors
proc tail_vectors {inst cell} {
    set out [tails_under $inst $cell 0]
    if {![llength $out]} { die "$cell has no npn13G2 with its base on VBIAS" }
    return $out
}
proc tails_under {path cell depth} {
    if {$depth > 8} { die "subcircuits nested deeper than 8 levels under $cell" }
    set out {}
    foreach h [dict get $::subckts $cell hbts] {
        lassign $h q c b e
        if {$b eq "vbias"} { lappend out "@q.$path.$q.qnpn13g2\[ic\]" }
    }
    foreach s [dict get $::subckts $cell subs] {
        lassign $s name model
        if {[dict exists $::subckts $model]} { lappend out {*}[tails_under $path.$name $model [expr {$depth + 1}]] }
    }
    return $out
}

# SOURCES
# EDGE_PS is the 20 to 80 % time. The full linear edge is EDGE_PS / 0.6, and two of them
# must fit in a period, so EDGE_PS can be at most 0.3 PERIOD_PS.
proc trapezoid {name p n lo hi edge_ps period_ps {delay_ps 0}} {
    foreach v [list $lo $hi $edge_ps $period_ps $delay_ps] {
        # Tcl doubles accept Inf and NaN, so a finite value must equal itself and stay
        # under 1e30.
        if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
            die "trapezoid $name: not a finite number: $v"
        }
    }
    if {$edge_ps <= 0 || $period_ps <= 0} { die "trapezoid $name: edge and period must be positive" }
    set full [expr {$edge_ps / 0.6}]
    set high [expr {$period_ps / 2.0 - $full}]
    if {$high < -1e-9} {
        die "trapezoid $name: a $edge_ps ps edge (20 to 80 %) does not fit a $period_ps ps period (at most [format %.4g [expr {0.3 * $period_ps}]] ps)"
    }
    if {$high < 0} { set high 0 }
    set f [format %.6g $full]; set h [format %.6g $high]; set d [format %.6g $delay_ps]
    set t [format %.6g $period_ps]
    return "V$name $p vee PULSE($lo $hi ${d}p ${f}p ${f}p ${h}p ${t}p)\nV${name}_n $n vee PULSE($hi $lo ${d}p ${f}p ${f}p ${h}p ${t}p)\n"
}

# NGSPICE
# Keep reltol at 1e-5. With the default 1e-3 and the npn13G2 self-heating on, divider
# transients stopped with "Timestep too small" (doc/design_review.rst, S3).
proc options {} { return ".option reltol=1e-5\n" }

# Shared control lines
proc control {} { return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n" }

# A singular matrix is accepted when gmin stepping completes after it. Dynamic gmin
# stepping hits it on nodes held only by the thermal branches of the models (rppd dt,
# npn13G2 substrate), and true gmin stepping then converges (doc/design_review.rst, S7).
proc spice_failure {text} {
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses|no convergence|aborted).*$} $text m]} {
        return $m
    }
    set at [string first "singular matrix" $text]
    if {$at >= 0 && [string first "gmin stepping completed" $text $at] < 0} {
        return [lindex [split [string range $text $at end] \n] 0]
    }
    return ""
}

# The simulator's own temperature as v(probe), so that a bench can prove a deck's .temp
proc temperature_probe {} { return "Btemp probe 0 V=temper\nRtemp probe 0 1k\n" }

# Write and run one deck
proc spice {deck text} {
    set f [open [file join $::dir $deck] w]; puts -nonewline $f $text; close $f
    set here [pwd]
    cd $::dir
    set log [file rootname $deck].log
    set rc [catch {exec ngspice -b $deck > $log 2>@1} err]
    cd $here
    if {$rc} { die "ngspice failed on $deck: [string range $err 0 400] (see [file join $::dir $log])" }
    set f [open [file join $::dir $log]]; set out [read $f]; close $f
    if {[set m [spice_failure $out]] ne ""} { die "ngspice on $deck: $m" }
    return $out
}

# Parse NAME = value
proc value {text name} {
    if {![regexp -line "^\\s*[string map {( \\( ) \\) \[ \\\[ \] \\\]} $name]\\s*=\\s*(\\S+)" $text -> v]
        || ![string is double -strict $v]} {
        die "no value of $name"
    }
    # Tcl doubles accept nan and inf, which ngspice prints for a failed measure.
    if {$v != $v || abs($v) > 1e30} { die "$name is not finite: $v" }
    return $v
}

# Run itrim.speed
proc speed {args} {
    if {[catch {exec python3 -m itrim.speed {*}$args} out]} { die "itrim.speed [lindex $args 0]: $out" }
    return $out
}

# DC LEVELS
# One rising edge of a nominal L2 clock with D = 1, sampled 400 ps later. The returned
# l2_high (higher of QE and QEN) sets the clock levels of the benches, and q_swing is |Q - QN|.
proc dc_levels {cell} {
    set map {D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen VBIAS vbias VCC vcc VEE vee}
    set hi [expr {$::vdd - 0.9}]; set lo [expr {$hi - 0.3}]
    set d "* DC levels of $cell (written by [info script])\n.include $::header\n.include $::netlist\n[options]"
    append d "Vvcc vcc 0 $::vdd\nVvee vee 0 0\n[bias_cell]"
    append d "Vd d vee $::vdd\nVdn dn vee [expr {$::vdd - 0.3}]\n"
    append d "Vck ck vee PULSE($lo $hi 100p 5p 5p 1n 2n)\nVckn ckn vee PULSE($hi $lo 100p 5p 5p 1n 2n)\n"
    append d [instance xdut $cell $map]
    append d [control]
    append d "tran 1p 500p\n"
    append d "meas tran q find v(q) at=500p\nmeas tran qn find v(qn) at=500p\n"
    append d "meas tran qe find v(qe) at=500p\nmeas tran qen find v(qen) at=500p\n"
    append d "quit\n.endc\n.end\n"
    set out [spice ${cell}_dc.cir $d]
    foreach v {q qn qe qen} { set $v [value $out $v] }
    set r [dict create q_swing [expr {abs($q - $qn)}] l2_high [expr {max($qe, $qen)}]]
    if {[dict get $r q_swing] < 0.1} { die "$cell: DC swing [dict get $r q_swing] V: the cell did not settle" }
    return $r
}
