#!/usr/bin/env tclsh

set bench headroom
source [file join [file dirname [info script]] lib.tcl]
bench_env

# The op mode runs the operating points alone, seeded from phase A. The hold mode is the
# earlier form of the bench (each state held 20 ns), kept for tests/test_headroom_bench.py.
set mode [expr {[info exists ::env(ITRIM_HEADROOM_MODE)] ? $::env(ITRIM_HEADROOM_MODE) : "full"}]
if {$mode ni {full op hold}} { die "unknown ITRIM_HEADROOM_MODE $mode" }

# DC STATES
# Each pair is (D, CK). The order visits every input with every stored value, both for a
# latch and for a master-slave DFF.
set states {{1 1} {0 1} {0 0} {1 0} {1 1} {0 1} {0 0} {1 0} {1 1} {1 0} {0 0} {0 1} {1 1} {1 0} {0 0}}
set report_state 5 ;# D = 1 after a rising edge with D = 1, so Q = 1 in both kinds
if {[info exists ::env(ITRIM_HEADROOM_STATES)]} {
    set n $::env(ITRIM_HEADROOM_STATES)
    if {![string is integer -strict $n] || $n < 1 || $n > [llength $states]} {
        die "ITRIM_HEADROOM_STATES must be 1 to [llength $states]: $n"
    }
    set states [lrange $states 0 [expr {$n - 1}]]
    if {$report_state > $n} { set report_state 1 }
}

# NETLIST
# Every subcircuit with an npn13G2 and QE QEN is a cell under test, so no such cell is named
# here. itrim_bias is the bench's own bias instance.
set subckts [read_netlist]
set biasline [bias_cell]
set cells [dict keys $subckts]
foreach c $cells {
    dict set ports $c [dict get $subckts $c ports]
    dict set hbts $c [dict get $subckts $c hbts]
    dict set subs $c [dict get $subckts $c subs]
}
# Flatten npn13G2 through placed subcircuits
proc flat {cell prefix binding depth} {
    global cells ports hbts subs
    if {$depth > 8} { die "subcircuits nested deeper than 8 levels under $cell" }
    set map [dict create]
    foreach p [dict get $ports $cell] { set p [string tolower $p]; dict set map $p [dict get $binding $p] }
    set net [list apply {{map prefix n} { expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"} }} $map $prefix]
    set out {}
    foreach h [dict get $hbts $cell] {
        lassign $h name c b e
        lappend out [list $prefix$name [{*}$net $c] [{*}$net $b] [{*}$net $e]]
    }
    foreach s [dict get $subs $cell] {
        lassign $s name model nodes
        if {$model ni $cells} continue
        set sp [dict get $ports $model]
        if {[llength $sp] != [llength $nodes]} { die "$name in $cell: [llength $nodes] nodes for the [llength $sp] ports of $model" }
        set b {}
        foreach p $sp n $nodes { dict set b [string tolower $p] [{*}$net $n] }
        lappend out {*}[flat $model $prefix$name. $b [expr {$depth + 1}]]
    }
    return $out
}
set duts {}
foreach c $cells {
    if {$c eq "itrim_bias"} continue
    set own {}
    foreach p [dict get $ports $c] { set p [string tolower $p]; dict set own $p $p }
    dict set devices $c [flat $c "" $own 0]
    if {![llength [dict get $devices $c]]} {
        puts "# $c holds no npn13G2: nothing to judge"
    } elseif {"qe" ni [string tolower [dict get $ports $c]] || "qen" ni [string tolower [dict get $ports $c]]} {
        # Load copies are clocked from QE QEN, so a subcircuit without them (the master
        # latch itrim_latch_m) is judged inside the cell that places it.
        puts "# $c has no QE QEN: judged inside the cells that place it"
    } else {
        lappend duts $c
    }
}
if {![llength $duts]} { die "no subcircuit with an npn13G2 in $netlist" }
# Bias devices as instance xbias of the bench
set biasdevs [flat itrim_bias xbias. {vbias vbias vcc vcc vee vee} 0]
if {![llength $biasdevs]} { die "itrim_bias holds no npn13G2" }

# DEVICE ROLES
# A hold device is a data device whose base is the collector of another device on the same
# emitter net (the cross-coupled pair).
proc roles {cell devs cellports} {
    foreach p {vbias vcc} { if {$p ni [string tolower $cellports]} { die "$cell has no port [string toupper $p]" } }
    set tails {}; set clocks {}
    foreach d $devs { lassign $d n c b e; if {$b eq "vbias"} { lappend tails $c } }
    foreach d $devs { lassign $d n c b e; if {$e in $tails && $b ne "vbias"} { lappend clocks $c } }
    set out {}
    foreach d $devs {
        lassign $d n c b e
        if {$b eq "vbias"} {
            set r tail
        } elseif {$c eq "vcc"} {
            set r follower
        } elseif {$e in $tails} {
            set r clock
        } elseif {$e in $clocks} {
            set r data
            foreach o $devs {
                lassign $o on oc ob oe
                if {$on ne $n && $oe eq $e && $oc eq $b} { set r hold }
            }
        } else {
            die "no role for $cell $n (c $c, b $b, e $e)"
        }
        lappend out $n $r
    }
    return $out
}

# STIMULUS
proc lvl {x} { global vdd swing; return [expr {$x ? $vdd : $vdd - $swing}] }
# PWL from time_ps level changes
proc pwl {changes tr tstop_ps} {
    set v [lindex $changes 0 1]
    set pts [list 0 [lvl $v]]
    foreach c [lrange $changes 1 end] {
        lassign $c t new
        if {$new == $v} continue
        lappend pts ${t}p [lvl $v] [expr {$t + $tr}]p [lvl $new]
        set v $new
    }
    lappend pts ${tstop_ps}p [lvl $v]
    return "PWL([join $pts { }])"
}
proc invert {changes} {
    set out {}
    foreach c $changes { lappend out [list [lindex $c 0] [expr {1 - [lindex $c 1]}]] }
    return $out
}

# BENCH
proc conn {cell cellports map} {
    set nodes {}
    foreach p $cellports {
        if {![dict exists $map $p]} { die "the bench has no net for port $p of $cell" }
        lappend nodes [dict get $map $p]
    }
    return $nodes
}
# Device node as an ngspice vector
proc vec {inst map cellports node} {
    foreach p $cellports {
        if {[string tolower $p] eq $node} { return "v([dict get $map $p])" }
    }
    return "v($inst.$node)"
}

# xdut drives xslave, clocked in antiphase, and both are judged. The QE QEN of each drive
# the clock pair of a load copy, which is not judged.
set common {VBIAS vbias VCC vcc VEE vee}
set dutmap   [dict merge $common {VCC vccd D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen}]
set slavemap [dict merge $common {D q DN qn CK ckn CKN ck Q sq QN sqn QE sqe QEN sqen}]
set load1map [dict merge $common {D lh DN ll CK qe CKN qen Q l1q QN l1qn QE l1qe QEN l1qen}]
set load2map [dict merge $common {D lh DN ll CK sqe CKN sqen Q l2q QN l2qn QE l2qe QEN l2qen}]
set instances [list xdut $dutmap xslave $slavemap xload1 $load1map xload2 $load2map]

# Shared deck head
proc deck_head {cell title} {
    global header netlist vdd swing instances ports biasline
    set p [dict get $ports $cell]
    set t "* $title of $cell (written by benches/headroom.tcl)\n"
    append t ".include [file normalize $header]\n"
    append t ".include [file normalize $netlist]\n"
    append t ".option rshunt=1e12\n"
    append t "Vvcc vcc 0 $vdd\nVvccd vccd 0 $vdd\nVvee vee 0 0\n$biasline"
    append t "Vlh lh vee $vdd\nVll ll vee [expr {$vdd - $swing}]\n"
    # The clock comes through emitter followers, so that L2 tracks VBE over temperature.
    append t "* bench clock followers: the latch's own follower and pull-down\n"
    append t "Xfck vcc ckl1 ck vee npn13G2 Nx=1\nXrck ck vee vee rppd w=1.5e-6 l=13e-6 b=0\n"
    append t "Xfckn vcc cknl1 ckn vee npn13G2 Nx=1\nXrckn ckn vee vee rppd w=1.5e-6 l=13e-6 b=0\n"
    foreach {inst map} $instances {
        append t "$inst [conn $cell $p $map] $cell\n"
    }
    return $t
}

# D and CK changes for the states
proc state_changes {hold_ps} {
    global states
    set dch {}; set cch {}; set t 0
    foreach s $states {
        lappend dch [list $t [lindex $s 0]]; lappend cch [list $t [lindex $s 1]]
        incr t $hold_ps
    }
    return [list $dch $cch]
}
# 20 periods at 40 GHz, the top divider rate
proc switching {t0} {
    set dch {}; set cch {}
    for {set i 0} {$i < 20} {incr i} {
        set tc [expr {$t0 + 25.0 * $i}]
        lappend cch [list $tc 1] [list [expr {$tc + 12.5}] 0]
        lappend dch [list [expr {$tc + 18.75}] [expr {$i % 2}]]
    }
    return [list $dch $cch]
}
# PHASES
# Phase A holds each state for state_ps, so that every latch reaches it through its own
# history. Phase B is the switching case.
set state_ps 100
lassign [state_changes $state_ps] dch cch
set tB [expr {$state_ps * [llength $states]}]
lassign [switching $tB] bd bc
lappend dch {*}$bd; lappend cch {*}$bc
set tstop_tr [expr {$tB + 500 + 25}]
# Rerun the switching case from the (1, 0) operating point. A transient keeps the
# self-heating of its first point, so phases A and B run as hot as state 1 (clock high) and
# this run as hot as a clock held low. After a 20 ns hold in (1, 0), the tail source peaked
# 5 mV higher at the first edges than in phase B (3.63 V, 125 C).
lassign [switching 50] sw_dch sw_cch
set sw_dch [linsert $sw_dch 0 {0 1}]; set sw_cch [linsert $sw_cch 0 {0 0}]
set tstop_sw [expr {50 + 500 + 25}]
# Sample 5 ps before each plateau ends, on the 5 ps grid of the node dump
set samples {}
for {set k 0} {$k < [llength $states]} {incr k} {
    lappend samples [format %.4g [expr {(($k + 1) * $state_ps - 5) * 1e-12}]]
}
set release_ps 50
# A state is lost when a storage node ends further than depart_v from its sample
set depart_v [expr {$swing / 2.0}]

# D and CK sources, edges 5 ps
proc sources {dch cch tstop} {
    set t "Vd d vee [pwl $dch 5 $tstop]\nVdn dn vee [pwl [invert $dch] 5 $tstop]\n"
    append t "Vck ckl1 vee [pwl $cch 5 $tstop]\nVckn cknl1 vee [pwl [invert $cch] 5 $tstop]\n"
    return $t
}
proc python {args} {
    if {[catch {exec python3 {*}$args} out]} { die "python3 [lindex $args 1]: $out" }
    return $out
}

# BIAS DEVICE LIST
set biasfile [file join $dir itrim_bias.devices.tsv]
set biastext "# instance role collector base emitter (ngspice vectors)\n"
set biasvecs {}
foreach h $biasdevs {
    set nodes {}
    foreach n [lrange $h 1 3] { lappend nodes "v($n)" }
    append biastext "[lindex $h 0] bias [join $nodes { }]\n"
    foreach v $nodes { if {$v ni $biasvecs} { lappend biasvecs $v } }
}
set f [open $biasfile w]; puts -nonewline $f $biastext; close $f

# RUNS PER CELL
set cases {}
set biasdata {}
set extra {}
foreach cell $duts {
    set cellports [dict get $ports $cell]
    set rolemap [roles $cell [dict get $devices $cell] $cellports]
    # Device list for itrim/headroom.py
    set devtext "# instance role collector base emitter (ngspice vectors)\n"
    set vecs {}
    foreach {inst map} [list xdut $dutmap xslave $slavemap] {
        foreach h [dict get $devices $cell] {
            lassign $h name c b e
            set vc [vec $inst $map $cellports $c]; set vb [vec $inst $map $cellports $b]; set ve [vec $inst $map $cellports $e]
            append devtext "$inst.$name [dict get $rolemap $name] $vc $vb $ve\n"
            foreach v [list $vc $vb $ve] { if {$v ni $vecs} { lappend vecs $v } }
        }
    }
    foreach v [list v(q) v(qn) v(sq) v(sqn) {*}$biasvecs] { if {$v ni $vecs} { lappend vecs $v } }
    set devfile [file join $dir $cell.devices.tsv]
    set f [open $devfile w]; puts -nonewline $f $devtext; close $f
    set data {}
    foreach old [glob -nocomplain -directory $dir $cell.*.txt ${cell}_seed*.inc] { file delete $old }

    if {$mode eq "hold"} {
        # States held 20 ns
        lassign [state_changes 20000] hd hc
        set t [expr {20000 * [llength $states]}]
        set d [deck_head $cell "states held 20 ns"][sources $hd $hc $t][control]
        append d "tran 1p ${t}p\nwrdata $cell.hold.txt [join $vecs { }]\nquit\n.endc\n.end\n"
        spice ${cell}_hold.cir $d
        lappend cases --case $cell $devfile [file join $dir $cell.hold.txt]
        lappend biasdata [file join $dir $cell.hold.txt]
        continue
    }

    # Phases A and B
    set tstop [expr {$mode eq "full" ? $tstop_tr : $tB}]
    set d [deck_head $cell "state sequence and switching at 40 GHz"][sources $dch $cch $tstop][control]
    append d "tran 5p ${tstop}p 0 1p\n"
    append d "wrdata $cell.tr.txt [join $vecs { }]\n"
    append d "linearize\nwrdata $cell.nodes.txt all\nquit\n.endc\n.end\n"
    spice ${cell}_tr.cir $d
    if {$mode eq "full"} {
        lappend data [file join $dir $cell.tr.txt]
        set d [deck_head $cell "switching at 40 GHz from a clock held low"][sources $sw_dch $sw_cch $tstop_sw][control]
        append d "tran 5p ${tstop_sw}p 0 1p\nwrdata $cell.sw.txt [join $vecs { }]\nquit\n.endc\n.end\n"
        spice ${cell}_sw.cir $d
        lappend data [file join $dir $cell.sw.txt]
    }

    # OPERATING POINTS
    # Hold the storage nodes with .ic for the operating point, then release them for
    # release_ps. A .nodeset does not keep the stored value (doc/design_review.rst, B3).
    set seeds {}
    for {set k 1} {$k <= [llength $states]} {incr k} { lappend seeds [file join $dir ${cell}_seed$k.inc] }
    # Hold-pair collectors in every copy
    set holdfile [file join $dir $cell.hold_nodes.txt]
    set f [open $holdfile w]
    foreach {inst map} $instances {
        foreach h [dict get $devices $cell] {
            lassign $h name c b e
            if {[dict get $rolemap $name] eq "hold"} { puts $f [string range [vec $inst $map $cellports $c] 2 end-1] }
        }
    }
    close $f
    python -m itrim.opstates seed [file join $dir $cell.nodes.txt] --at {*}$samples --out {*}$seeds --hold $holdfile
    set k 0
    set opfiles {}
    foreach s $states seed $seeds {
        incr k
        lassign $s dv cv
        set d [deck_head $cell "operating point of state $k (D $dv, CK $cv)"]
        append d [sources [list [list 0 $dv]] [list [list 0 $cv]] $release_ps]
        append d ".include [file tail $seed]\n[control]tran 1p ${release_ps}p\n"
        append d "wrdata $cell.op$k.txt [join $vecs { }]\n"
        append d "meas tran idc find i(vvccd) at=${release_ps}p\nlet idut = -1000 * idc\necho \"i_ma = \$&idut\"\n"
        append d "meas tran vq find v(q) at=${release_ps}p\nmeas tran vqn find v(qn) at=${release_ps}p\n"
        append d "let sw = 1000 * (vq - vqn)\necho \"swing_mv = \$&sw\"\n"
        append d "quit\n.endc\n.end\n"
        set log [spice ${cell}_op$k.cir $d]
        lappend opfiles [file join $dir $cell.op$k.txt]
        if {$k == $report_state} {
            # Supply current and swing of xdut
            foreach name {i_ma swing_mv} {
                if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
                    die "ngspice printed no $name for $cell"
                }
                lappend extra [format "%s_%s = %.4f" $cell $name $value]
            }
        }
    }
    python -m itrim.opstates check [file join $dir $cell.nodes.txt] --at {*}$samples \
        --op {*}$opfiles --limit $depart_v --hold $holdfile
    lappend cases --case $cell $devfile {*}$data {*}$opfiles
    lappend biasdata {*}$data {*}$opfiles
}
# The bias cell is judged over every run of every cell.
lappend cases --case itrim_bias $biasfile {*}$biasdata

# FIGURES
set out [python -m itrim.headroom {*}$cases]
puts $out
foreach line $extra { puts $line }
