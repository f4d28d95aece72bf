#!/usr/bin/env tclsh
# headroom: breakdown headroom of every HBT of a drawn cell, as a signoff [[bench]] command.
#
# signoff runs it from the project's root once a corner, with SIGNOFF_HEADER (models,
# temperature, .param vdd), SIGNOFF_NETLIST (the extracted cells) and SIGNOFF_DIR (its run
# folder) set. It writes $SIGNOFF_DIR/headroom.cir, runs ngspice (one thread), and prints
# the figures of itrim/headroom.py: vce_max_v, veb_rev_max_v and vce_<role>_v, where the
# role is the device's place in the stack (data, hold, clock, tail, follower), and
# i_dut_ma and swing_mv, the DC supply current and output swing (Q - QN) of the cell under
# test in the first state.
#
# The bench: the cell under test (xdut) drives a second copy (xslave, the slave latch of a
# master-slave flip-flop, clocked in antiphase); both are judged. D, DN are L1 sources; CK,
# CKN come through bench emitter followers (npn13G2 with the cell's own rppd pull-down), so
# that L2 tracks VBE over temperature. QE, QEN of each judged latch drive the clock inputs
# of a load latch (not judged). Phase A visits the six DC states of D, CK and the stored Q,
# 20 ns each (the npn13G2 model's self-heating settles in about 5 ns); phase B clocks at
# 40 GHz with D changing every period, for 2 ns. Every source edge takes 5 ps.
# ITRIM_HEADROOM_MODE=dc holds the first state alone for 20 ns (used by the hand check).
# Exit status is not 0 when anything is missing or ngspice fails.

proc die {msg} { puts stderr "headroom: $msg"; exit 1 }

foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { die "$var is not set" }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set dir $::env(SIGNOFF_DIR)
set mode [expr {[info exists ::env(ITRIM_HEADROOM_MODE)] ? $::env(ITRIM_HEADROOM_MODE) : "full"}]
if {$mode ni {full dc}} { die "unknown ITRIM_HEADROOM_MODE $mode" }
set cell itrim_latch

# VBIAS of the cells until itrim_bias exists; the same value as the fixture in signoff/itrim.toml.
set vbias 1.5

# The role of each HBT, by the cell's name for its emitter net.
set roles [dict create itrim_latch {nd data nh hold nt clock ne tail QE follower QEN follower}]
if {![dict exists $roles $cell]} { die "no roles for cell $cell" }
set rolemap [dict get $roles $cell]

# --- Read the cell's subcircuit: ports and npn13G2 instances ------------------------------
if {![file readable $netlist]} { die "cannot read $netlist" }
set f [open $netlist]; set text [read $f]; close $f
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
set ports {}; set hbts {}; set inside 0
foreach line $lines {
    set t [regexp -all -inline {\S+} $line]
    if {![llength $t]} continue
    set head [string tolower [lindex $t 0]]
    if {$head eq ".subckt" && [lindex $t 1] eq $cell} { set inside 1; set ports [lrange $t 2 end]; continue }
    if {!$inside} continue
    if {$head eq ".ends"} { set inside 0; continue }
    if {![string match x* $head]} continue
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} { if {[string first = [lindex $t $i]] >= 0} break }
    set model [string tolower [lindex $t [expr {$i - 1}]]]
    if {$model ne "npn13g2"} continue
    if {$i != 6} { die "npn13G2 instance with [expr {$i - 2}] nodes: $line" }
    lappend hbts [list [lindex $t 0] [lindex $t 1] [lindex $t 2] [lindex $t 3]]
}
if {![llength $ports]} { die "no subcircuit $cell in $netlist" }
if {![llength $hbts]} { die "no npn13G2 in $cell" }

# --- Instances of the bench: top nets for each port -------------------------------------
# dut and slave are judged; load latches only load the outputs.
proc conn {ports map} {
    set nodes {}
    foreach p $ports {
        if {![dict exists $map $p]} { die "bench has no net for port $p" }
        lappend nodes [dict get $map $p]
    }
    return $nodes
}
set common {VBIAS vbias VCC vcc VEE vee}
# The cell under test has a supply source of its own, to measure its current.
set dut   [dict merge $common {VCC vccd D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen}]
set slave [dict merge $common {D q DN qn CK ckn CKN ck Q sq QN sqn QE sqe QEN sqen}]
set load1 [dict merge $common {D lh DN ll CK qe CKN qen Q l1q QN l1qn QE l1qe QEN l1qen}]
set load2 [dict merge $common {D lh DN ll CK sqe CKN sqen Q l2q QN l2qn QE l2qe QEN l2qen}]
set judged [list xdut $dut xslave $slave]

# Device list for itrim/headroom.py: instance role c b e, as ngspice names the vectors.
proc vec {inst map node} {
    if {[dict exists $map $node]} { return "v([dict get $map $node])" }
    return "v($inst.[string tolower $node])"
}
set devtext "# instance role collector base emitter (ngspice vectors)\n"
set vecs {}
foreach {inst map} $judged {
    foreach h $hbts {
        lassign $h name c b e
        if {![dict exists $rolemap $e]} { die "no role for $name: emitter net $e" }
        set vc [vec $inst $map $c]; set vb [vec $inst $map $b]; set ve [vec $inst $map $e]
        append devtext "$inst.[string tolower $name] [dict get $rolemap $e] $vc $vb $ve\n"
        foreach v [list $vc $vb $ve] { if {$v ni $vecs} { lappend vecs $v } }
    }
}

# --- Stimulus -------------------------------------------------------------------------
if {![info exists ::env(SIGNOFF_VDD)]} { die "SIGNOFF_VDD is not set" }
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} { die "SIGNOFF_VDD is not a number: $vdd" }
set swing 0.3

# A PWL source from a list of {time_ps level} changes, level 1 = vdd, 0 = vdd - swing;
# each change takes tr ps and starts at its time.
proc pwl {changes tr tstop_ps} {
    global vdd swing
    set lvl [lindex $changes 0 1]
    set pts [list 0 [expr {$lvl ? $vdd : $vdd - $swing}]]
    foreach c [lrange $changes 1 end] {
        lassign $c t new
        if {$new == $lvl} continue
        lappend pts ${t}p [expr {$lvl ? $vdd : $vdd - $swing}]
        lappend pts [expr {$t + $tr}]p [expr {$new ? $vdd : $vdd - $swing}]
        set lvl $new
    }
    lappend pts ${tstop_ps}p [expr {$lvl ? $vdd : $vdd - $swing}]
    return "PWL([join $pts { }])"
}
proc invert {changes} {
    set out {}
    foreach c $changes { lappend out [list [lindex $c 0] [expr {1 - [lindex $c 1]}]] }
    return $out
}

if {$mode eq "dc"} {
    set dch {{0 1}}; set cch {{0 1}}
    set tstop 20000
} else {
    # Phase A: 20 ns a state, (D, CK) = (1,1) (1,0) (0,0) (0,1) (0,0) (1,0).
    set dch {}; set cch {}; set t 0
    foreach s {{1 1} {1 0} {0 0} {0 1} {0 0} {1 0}} {
        lappend dch [list $t [lindex $s 0]]
        lappend cch [list $t [lindex $s 1]]
        incr t 20000
    }
    # Phase B: 40 GHz clock (25 ps period), D changes every period at the middle of CK low.
    set t0 $t
    for {set i 0} {$i < 80} {incr i} {
        set tc [expr {$t0 + 25.0 * $i}]
        lappend cch [list $tc 1] [list [expr {$tc + 12.5}] 0]
        lappend dch [list [expr {$tc + 18.75}] [expr {$i % 2}]]
    }
    set tstop [expr {$t0 + 2000 + 100}]
}
# Every edge of the L1 sources takes 5 ps.
set tra 5

# --- Deck -------------------------------------------------------------------------------
file mkdir $dir
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} { die "cannot read the kit's .spiceinit" }
file copy -force $spiceinit [file join $dir .spiceinit]

set d [open [file join $dir headroom.cir] w]
puts $d "* headroom bench of $cell (written by benches/headroom.tcl, mode $mode)"
puts $d ".include [file normalize $header]"
puts $d ".include [file normalize $netlist]"
puts $d ".option rshunt=1e12"
puts $d "Vvcc vcc 0 $vdd"
puts $d "Vvccd vccd 0 $vdd"
puts $d "Vvee vee 0 0"
puts $d "Vvbias vbias vee $vbias"
puts $d "Vd d vee [pwl $dch $tra $tstop]"
puts $d "Vdn dn vee [pwl [invert $dch] $tra $tstop]"
puts $d "Vck ckl1 vee [pwl $cch $tra $tstop]"
puts $d "Vckn cknl1 vee [pwl [invert $cch] $tra $tstop]"
puts $d "Vlh lh vee $vdd"
puts $d "Vll ll vee [expr {$vdd - $swing}]"
puts $d "* bench clock followers: the cell's own follower and pull-down"
puts $d "Xfck vcc ckl1 ck vee npn13G2 Nx=1"
puts $d "Xrck ck vee vee rppd w=1.5e-6 l=13e-6 b=0"
puts $d "Xfckn vcc cknl1 ckn vee npn13G2 Nx=1"
puts $d "Xrckn ckn vee vee rppd w=1.5e-6 l=13e-6 b=0"
puts $d "xdut [conn $ports $dut] $cell"
puts $d "xslave [conn $ports $slave] $cell"
puts $d "xload1 [conn $ports $load1] $cell"
puts $d "xload2 [conn $ports $load2] $cell"
puts $d ".control"
puts $d "set num_threads=1"
puts $d "set wr_singlescale"
puts $d "set wr_vecnames"
puts $d "option numdgt=7"
puts $d "tran 1p ${tstop}p"
puts $d "wrdata tran.txt [join $vecs { }]"
puts $d "meas tran idc find i(vvccd) at=19.9n"
puts $d "let idut = -1000 * idc"
puts $d "echo \"i_dut_ma = \$&idut\""
puts $d "meas tran vq find v(q) at=19.9n"
puts $d "meas tran vqn find v(qn) at=19.9n"
puts $d "let swing = 1000 * (vq - vqn)"
puts $d "echo \"swing_mv = \$&swing\""
puts $d "quit"
puts $d ".endc"
puts $d ".end"
close $d

set f [open [file join $dir devices.tsv] w]; puts -nonewline $f $devtext; close $f
file delete -force [file join $dir tran.txt]

# --- Run ----------------------------------------------------------------------------
set ::env(PDK) ihp-sg13g2
set here [pwd]
cd $dir
set rc [catch {exec ngspice -b headroom.cir > ngspice.log 2>@1} err]
cd $here
if {$rc} { die "ngspice failed: [string range $err 0 400] (see [file join $dir ngspice.log])" }
set f [open [file join $dir ngspice.log]]; set log [read $f]; close $f
if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $log m]} { die "ngspice: $m" }
if {[catch {exec python3 -m itrim.headroom --devices [file join $dir devices.tsv] --data [file join $dir tran.txt]} out]} {
    die "itrim.headroom: $out"
}
puts $out
# The DC supply current and the output swing Q - QN of the cell under test in the first
# state (D = 1, CK = 1, at 19.9 ns).
foreach name {i_dut_ma swing_mv} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        die "ngspice printed no $name"
    }
    puts [format "%s = %.4f" $name $value]
}
