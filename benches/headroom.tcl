#!/usr/bin/env tclsh
# headroom: breakdown headroom of every HBT of every drawn cell, as a signoff [[bench]] command.
#
# signoff runs it from the project's root once a corner point, with SIGNOFF_HEADER (models,
# temperature, .param vdd), SIGNOFF_NETLIST (the extracted cells), SIGNOFF_VDD and SIGNOFF_DIR
# (its run folder) set. Every subcircuit of the netlist that holds an npn13G2 is a cell under
# test; no cell is named here. A cell's ports are wired by their names (the bench's
# instance maps below), and each HBT's place in the stack (its role) is read from the cell's own wiring:
#   tail      base on VBIAS
#   follower  collector on VCC
#   clock     emitter on the collector net of a tail
#   hold      emitter on the collector net of a clock device, base on the collector of another
#             device of the same emitter net (the cross-coupled pair)
#   data      emitter on the collector net of a clock device, any other base
# A device with none of these, a port with no kind, or a netlist with no HBT at all stops the
# bench; a subcircuit with no HBT (a resistor cell), or without QE QEN (a subcell such as
# itrim_latch_m, judged inside its cell), is named in a comment line and left out.
#
# The bench of one cell: the cell under test (xdut) drives a second copy (xslave, clocked in
# antiphase: for a latch the slave of a master-slave flip-flop); both are judged. D DN are L1
# sources; CK CKN come through bench emitter followers (npn13G2 with the latch's rppd
# pull-down), so that L2 tracks VBE over temperature. QE QEN of each judged copy drive the
# clock inputs of a load copy (not judged). Subcircuits that a cell places are read through,
# so a hierarchical netlist is judged device by device too. ngspice runs, one thread each:
#   CELL_tr.cir   a transient: phase A drives the DC states (D, CK) below, 100 ps each with
#                 5 ps edges, so that each latch reaches its state through its own history;
#                 phase B is the switching case, a 40 GHz clock (25 ps, the divider's top
#                 rate) with D changing every period, for 20 periods. Every node voltage is
#                 written on a 5 ps grid as well.
#   CELL_sw.cir   phase B again, from the operating point of (D, CK) = (1, 0): a transient
#                 keeps the self-heating of its first point, so this run starts the clock as
#                 hot as a clock held low, where CELL_tr.cir starts it as hot as state 1.
#   CELL_opK.cir  state K: its operating point with the storage nodes of every latch (the
#                 collectors of the cross-coupled pairs) held (.ic) at the levels that the
#                 transient reached 5 ps before the state's end (itrim/opstates.py), so that
#                 the operating point is unique and keeps the stored value; every other node
#                 and the npn13G2 self-heating node settle in it. A 50 ps transient then
#                 releases the hold. A run that ends with any judged node more than half the
#                 swing from the transient's sample has lost the state, and the bench stops.
#                 (ngspice's .nodeset does not keep it: seeded with every net, a slave latch
#                 in hold came out in its other state at 3.63 V, 125 C.)
# The states visit, for a latch (transparent while CK is high) and for a master-slave DFF,
# every input with every stored value. The figures are the worst over the operating points
# and over the transients (phase A's edges and both switching runs).
#
# It prints the figures of itrim/headroom.py: vce_max_v, veb_rev_max_v and vce_<role>_v over
# every cell, and CELL_vce_max_v, CELL_veb_rev_max_v and CELL_vce_<role>_v for each cell;
# then CELL_i_ma and CELL_swing_mv, the supply current and output swing (Q - QN) of the cell
# under test at the operating point of state 5 (D = 1, CK = 1, after a rising clock edge with
# D = 1: Q = 1 for both kinds).
#
# ITRIM_HEADROOM_MODE: full (default), op (the operating points alone, seeded from phase A)
# or hold (the form this bench had before: each state held 20 ns in a transient, for the
# comparison in tests/test_headroom_bench.py). ITRIM_HEADROOM_STATES=N visits only the first
# N states. Exit status is not 0 when anything is missing or a simulation fails.

set bench headroom
# die, vbias and swing, the environment (bench_env: header, netlist, dir, vdd and the kit's
# .spiceinit), the netlist's subcircuits (read_netlist) and the ngspice runner (spice).
source [file join [file dirname [info script]] lib.tcl]
bench_env
set mode [expr {[info exists ::env(ITRIM_HEADROOM_MODE)] ? $::env(ITRIM_HEADROOM_MODE) : "full"}]
if {$mode ni {full op hold}} { die "unknown ITRIM_HEADROOM_MODE $mode" }

# The DC states, (D, CK), in order. See the header for what they visit.
set states {{1 1} {0 1} {0 0} {1 0} {1 1} {0 1} {0 0} {1 0} {1 1} {1 0} {0 0} {0 1} {1 1} {1 0} {0 0}}
# The state whose current and swing are printed (1-based).
set report_state 5
if {[info exists ::env(ITRIM_HEADROOM_STATES)]} {
    set n $::env(ITRIM_HEADROOM_STATES)
    if {![string is integer -strict $n] || $n < 1 || $n > [llength $states]} {
        die "ITRIM_HEADROOM_STATES must be 1 to [llength $states]: $n"
    }
    set states [lrange $states 0 [expr {$n - 1}]]
    if {$report_state > $n} { set report_state 1 }
}

# --- Read the netlist: every subcircuit, its ports and its devices ------------------------
# Each subcircuit: its ports, its npn13G2 instances and its instances of other subcircuits
# (benches/lib.tcl, read_netlist). Names are lowered, as ngspice lowers them.
set subckts [read_netlist]
set cells [dict keys $subckts]
foreach c $cells {
    dict set ports $c [dict get $subckts $c ports]
    dict set hbts $c [dict get $subckts $c hbts]
    dict set subs $c [dict get $subckts $c subs]
}
# Every npn13G2 of a cell, through the subcircuits it places: {name c b e}, where a net
# inside a placed subcircuit is named inst.net, as ngspice names it.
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
    set own {}
    foreach p [dict get $ports $c] { set p [string tolower $p]; dict set own $p $p }
    dict set devices $c [flat $c "" $own 0]
    if {![llength [dict get $devices $c]]} {
        puts "# $c holds no npn13G2: nothing to judge"
    } elseif {"qe" ni [string tolower [dict get $ports $c]] || "qen" ni [string tolower [dict get $ports $c]]} {
        # The bench clocks the load copies from QE QEN: a subcircuit without them (the
        # master latch itrim_latch_m) is judged inside the cell that places it.
        puts "# $c has no QE QEN: judged inside the cells that place it"
    } else {
        lappend duts $c
    }
}
if {![llength $duts]} { die "no subcircuit with an npn13G2 in $netlist" }

# --- Roles, from each cell's wiring ------------------------------------------------------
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

# --- Stimulus helpers -------------------------------------------------------------------
# Level of an L1 source: 1 = vdd, 0 = vdd - swing.
proc lvl {x} { global vdd swing; return [expr {$x ? $vdd : $vdd - $swing}] }
# A PWL source from a list of {time_ps level} changes; each change takes tr ps from its time.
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
# --- One cell ---------------------------------------------------------------------------
# Nets of the bench for each instance's ports; dut and slave are judged.
proc conn {cell cellports map} {
    set nodes {}
    foreach p $cellports {
        if {![dict exists $map $p]} { die "the bench has no net for port $p of $cell" }
        lappend nodes [dict get $map $p]
    }
    return $nodes
}
# The ngspice vector of a device node: a bench net where the node is a port of the cell.
proc vec {inst map cellports node} {
    foreach p $cellports {
        if {[string tolower $p] eq $node} { return "v([dict get $map $p])" }
    }
    return "v($inst.$node)"
}

set common {VBIAS vbias VCC vcc VEE vee}
set dutmap   [dict merge $common {VCC vccd D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen}]
set slavemap [dict merge $common {D q DN qn CK ckn CKN ck Q sq QN sqn QE sqe QEN sqen}]
set load1map [dict merge $common {D lh DN ll CK qe CKN qen Q l1q QN l1qn QE l1qe QEN l1qen}]
set load2map [dict merge $common {D lh DN ll CK sqe CKN sqen Q l2q QN l2qn QE l2qe QEN l2qen}]
set instances [list xdut $dutmap xslave $slavemap xload1 $load1map xload2 $load2map]

# The parts of a deck that every run of a cell shares.
proc deck_head {cell title} {
    global header netlist vdd vbias swing instances ports
    set p [dict get $ports $cell]
    set t "* $title of $cell (written by benches/headroom.tcl)\n"
    append t ".include [file normalize $header]\n"
    append t ".include [file normalize $netlist]\n"
    append t ".option rshunt=1e12\n"
    append t "Vvcc vcc 0 $vdd\nVvccd vccd 0 $vdd\nVvee vee 0 0\nVvbias vbias vee $vbias\n"
    append t "Vlh lh vee $vdd\nVll ll vee [expr {$vdd - $swing}]\n"
    append t "* bench clock followers: the latch's own follower and pull-down\n"
    append t "Xfck vcc ckl1 ck vee npn13G2 Nx=1\nXrck ck vee vee rppd w=1.5e-6 l=13e-6 b=0\n"
    append t "Xfckn vcc cknl1 ckn vee npn13G2 Nx=1\nXrckn ckn vee vee rppd w=1.5e-6 l=13e-6 b=0\n"
    foreach {inst map} $instances {
        append t "$inst [conn $cell $p $map] $cell\n"
    }
    return $t
}

# The inputs, as PWL changes {time_ps level} of D and of CK.
# The DC states, each held hold_ps from t = 0, every edge 5 ps.
proc state_changes {hold_ps} {
    global states
    set dch {}; set cch {}; set t 0
    foreach s $states {
        lappend dch [list $t [lindex $s 0]]; lappend cch [list $t [lindex $s 1]]
        incr t $hold_ps
    }
    return [list $dch $cch]
}
# From t0: a 40 GHz clock (25 ps, the divider's top rate) with D changing every period at the
# middle of CK low, for 20 periods.
proc switching {t0} {
    set dch {}; set cch {}
    for {set i 0} {$i < 20} {incr i} {
        set tc [expr {$t0 + 25.0 * $i}]
        lappend cch [list $tc 1] [list [expr {$tc + 12.5}] 0]
        lappend dch [list [expr {$tc + 18.75}] [expr {$i % 2}]]
    }
    return [list $dch $cch]
}
# Phase A, the states at state_ps each, then phase B, the switching case.
set state_ps 100
lassign [state_changes $state_ps] dch cch
set tB [expr {$state_ps * [llength $states]}]
lassign [switching $tB] bd bc
lappend dch {*}$bd; lappend cch {*}$bc
set tstop_tr [expr {$tB + 500 + 25}]
# The switching case again, from the operating point of (D, CK) = (1, 0): a transient keeps
# the self-heating of its first point, so phase B after phase A starts as hot as state 1
# (clock high); this run starts as hot as a clock held low. (The earlier bench's 40 GHz phase
# followed 20 ns in (1, 0); its tail source peaked 5 mV higher at the first edges at 3.63 V,
# 125 C than phase B after phase A did.)
lassign [switching 50] sw_dch sw_cch
set sw_dch [linsert $sw_dch 0 {0 1}]; set sw_cch [linsert $sw_cch 0 {0 0}]
set tstop_sw [expr {50 + 500 + 25}]
# The transient's sample of each state: 5 ps before its plateau ends (a multiple of 5 ps,
# the grid of the node dump).
set samples {}
for {set k 0} {$k < [llength $states]} {incr k} {
    lappend samples [format %.4g [expr {(($k + 1) * $state_ps - 5) * 1e-12}]]
}
# Each state's run: its operating point with the storage nodes held, then released for
# release_ps. A run that ends with a node further than depart_v from the transient's sample
# has lost the state.
set release_ps 50
set depart_v [expr {$swing / 2.0}]

proc sources {dch cch tstop} {
    set t "Vd d vee [pwl $dch 5 $tstop]\nVdn dn vee [pwl [invert $dch] 5 $tstop]\n"
    append t "Vck ckl1 vee [pwl $cch 5 $tstop]\nVckn cknl1 vee [pwl [invert $cch] 5 $tstop]\n"
    return $t
}
proc python {args} {
    if {[catch {exec python3 {*}$args} out]} { die "python3 [lindex $args 1]: $out" }
    return $out
}

set cases {}
set extra {}
foreach cell $duts {
    set cellports [dict get $ports $cell]
    set rolemap [roles $cell [dict get $devices $cell] $cellports]
    # Device list for itrim/headroom.py: instance role c b e, as ngspice names the vectors.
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
    foreach v {v(q) v(qn) v(sq) v(sqn)} { if {$v ni $vecs} { lappend vecs $v } }
    set devfile [file join $dir $cell.devices.tsv]
    set f [open $devfile w]; puts -nonewline $f $devtext; close $f
    set data {}
    foreach old [glob -nocomplain -directory $dir $cell.*.txt ${cell}_seed*.inc] { file delete $old }

    if {$mode eq "hold"} {
        # Each state held 20 ns in a transient, every edge 5 ps (the bench's earlier form).
        lassign [state_changes 20000] hd hc
        set t [expr {20000 * [llength $states]}]
        set d [deck_head $cell "states held 20 ns"][sources $hd $hc $t][control]
        append d "tran 1p ${t}p\nwrdata $cell.hold.txt [join $vecs { }]\nquit\n.endc\n.end\n"
        spice ${cell}_hold.cir $d
        lappend cases --case $cell $devfile [file join $dir $cell.hold.txt]
        continue
    }

    # The transient: phase A reaches each state through its history; phase B switches.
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

    # One run a state: its operating point with the storage nodes held, then released.
    set seeds {}
    for {set k 1} {$k <= [llength $states]} {incr k} { lappend seeds [file join $dir ${cell}_seed$k.inc] }
    # The nodes held at the start of each state's run: the collectors of every cross-coupled
    # (hold) pair, in every copy of the cell, as ngspice names them.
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
}

set out [python -m itrim.headroom {*}$cases]
puts $out
foreach line $extra { puts $line }
