# INPUTS
foreach var {LIB PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "$var is not set" }
}
set lib_file $::env(LIB)
set demo [expr {[info exists ::env(DEMO)] ? $::env(DEMO) : "build/demo"}]
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/sta"}]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set cell_lefs {lef/itrim_site.lef lef/itrim_latch.lef lef/itrim_dff.lef lef/itrim_bias.lef lef/itrim_term.lef}
set rcx_rules $platform/rcx_patterns.rules
set layer_rc $platform/setRC.tcl
foreach f [list $lib_file $tech_lef {*}$cell_lefs $demo/2_route.def $rcx_rules $layer_rc] {
    if {![file exists $f]} { error "missing input $f" }
}
file mkdir $out
set corner_name [file rootname [file tail $lib_file]]

# Runs a command and stops on any warning or error it prints, which the tools would
# otherwise let pass (a Liberty group they skip, a SPEF net they cannot find).
proc clean {args} {
    set text ""
    set failed [catch {tee -quiet -variable text $args} message]
    puts -nonewline $text
    if {$failed} { error "$args: $message" }
    if {[regexp -line {^\[(WARNING|ERROR) [^]]*\].*$|^(Warning|Error):.*$} $text line]} {
        error "stopped on: $line"
    }
}

clean read_lef $tech_lef
foreach f $cell_lefs { clean read_lef $f }
clean read_liberty $lib_file
clean read_def $demo/2_route.def
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]

# LIBERTY COVERAGE
# Every cell that drives a signal net must be in the Liberty with each of its connected pins.
# itrim_bias drives only its VBIAS net and itrim_term has inputs only, so neither is timed.
set timed {}
foreach inst [$block getInsts] {
    set drives 0
    foreach it [$inst getITerms] {
        set net [$it getNet]
        if {$net ne "NULL" && ![$net isSpecial] && [$it isOutputSignal]} { set drives 1 }
    }
    set cell [get_lib_cells -quiet -of_objects [get_cells [$inst getName]]]
    if {$cell in {"" NULL}} {
        set what "[$inst getName] ([[$inst getMaster] getName])"
        if {$drives} { error "$what drives a signal but has no Liberty cell" }
        puts "sta: $what is not timed and not in the Liberty, its pin loads are left out"
        continue
    }
    foreach it [$inst getITerms] {
        if {[$it getNet] eq "NULL" || [$it getSigType] in {POWER GROUND}} continue
        set pin [[$it getMTerm] getName]
        if {[$cell find_liberty_port $pin] eq "NULL"} {
            error "[$inst getName]/$pin is connected but [get_name $cell] in $lib_file has no such pin"
        }
    }
    if {$drives} { lappend timed [$inst getName] }
}
set timed [lsort -dictionary $timed]
if {$timed eq ""} { error "no timed cell in the block" }

# SIGNAL NET PARASITICS
# Extract before setRC.tcl is sourced, because set_layer_rc overwrites the technology's via
# resistance that RCX reads. RCX extracts the router's nets and skips special wiring.
define_process_corner -ext_model_index 0 X
clean extract_parasitics -ext_model_file $rcx_rules
write_spef $out/$corner_name.spef

# CLOCK PAIR PARASITICS
# RCX leaves out the clock pair, so its RC tree is built here from the drawn shapes. The
# resistance is the technology LEF's (sheet and via), which RCX also takes for its vias. It
# is read before setRC.tcl, whose set_layer_rc overwrites it. The capacitance per um is
# setRC.tcl's, which is fitted to extraction, because the LEF's plate and edge values leave
# out the coupling to the pair's other net on the next track.
foreach layer [$tech getLayers] {
    if {[$layer getType] eq "ROUTING"} { set sheet_ohms([$layer getName]) [$layer getResistance] }
}
foreach via [$tech getVias] { set via_ohms([$via getName]) [$via getResistance] }

# setRC.tcl gives its values in the platform Liberty's units (kohm, pF), and command units
# follow the Liberty read first, which is in fF. Switch to pF while it is sourced, or every
# capacitance comes out 1000 times too small.
set_cmd_units -capacitance pF
source $layer_rc
set_cmd_units -capacitance fF
set scene [sta::cmd_scene]

# Union-find over node keys, so points that coincide become one node
proc root {key} {
    while {$::alias($key) ne $key} { set key $::alias($key) }
    return $key
}
proc node {key} {
    if {![info exists ::alias($key)]} { set ::alias($key) $key }
    return $key
}
proc join_nodes {a b} {
    set ra [root [node $a]]
    set rb [root [node $b]]
    if {$ra ne $rb} { set ::alias($rb) $ra }
}
proc inside {wire x y} {
    lassign $wire - xl yl xh yh
    return [expr {$x >= $xl && $x <= $xh && $y >= $yl && $y <= $yh}]
}
proc vertical {wire} {
    lassign $wire - xl yl xh yh
    return [expr {$yh - $yl > $xh - $xl}]
}
proc value_of {d key} { return [expr {[dict exists $d $key] ? [dict get $d $key] : 0.0}] }
# Position of a point along a wire's centre line
proc axial {wire x y} { return [expr {[vertical $wire] ? $y : $x}] }

# Adds node key at (x, y) to the taps of every wire of that layer under it; 1 if any
proc tap_wires {wires tapsvar layer x y key} {
    upvar 1 $tapsvar taps
    set found 0
    for {set i 0} {$i < [llength $wires]} {incr i} {
        set w [lindex $wires $i]
        if {[lindex $w 0] eq $layer && [inside $w $x $y]} {
            lset taps $i [concat [lindex $taps $i] [list [list [axial $w $x $y] $key]]]
            set found 1
        }
    }
    return $found
}

# RC tree of a net drawn as special wiring, written as one SPEF D_NET. Wires are resistors
# along their centre lines between the points where vias, crossings, pins and ends meet
# them, with half of each piece's capacitance at either end.
proc special_net_spef {net} {
    global scene dbu
    array unset ::alias
    set name [$net getName]
    if {[$net getWire] ne "NULL"} { error "$name has regular wiring as well as special" }

    # Shapes
    set wires {}
    set vias {}
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia]} {
                lappend wires [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                continue
            }
            set via [$box getTechVia]
            if {$via eq "NULL"} { error "$name: a block via at [$box getViaXY] is not handled" }
            set ohms $::via_ohms([$via getName])
            if {$ohms <= 0} { error "via [$via getName] has no resistance in the technology LEF" }
            lassign [$box getViaXY] x y
            lappend vias [list [[$via getBottomLayer] getName] [[$via getTopLayer] getName] $x $y $ohms]
        }
    }
    if {$wires eq ""} { error "$name has no special wiring" }

    # Taps
    set taps [lrepeat [llength $wires] {}]
    set pin_at [dict create]
    set resistors {}
    foreach via $vias {
        lassign $via bottom top x y ohms
        foreach layer [list $bottom $top] {
            set key "$layer $x $y"
            node $key
            set found [tap_wires $wires taps $layer $x $y $key]
            if {$found} continue
            foreach it [$net getITerms] {
                foreach pair [$it getGeometries] {
                    lassign $pair pin_layer rect
                    if {[$pin_layer getName] eq $layer && $x >= [$rect xMin] && $x <= [$rect xMax]
                        && $y >= [$rect yMin] && $y <= [$rect yMax]} {
                        dict set pin_at $key "[[$it getInst] getName]:[[$it getMTerm] getName]"
                        set found 1
                    }
                }
            }
            if {!$found} { error "$name: via at $x $y meets nothing on $layer" }
        }
        lappend resistors [list "$bottom $x $y" "$top $x $y" $ohms]
    }
    foreach bt [$net getBTerms] {
        foreach bpin [$bt getBPins] {
            foreach box [$bpin getBoxes] {
                set layer [[$box getTechLayer] getName]
                set x [expr {([$box xMin] + [$box xMax]) / 2}]
                set y [expr {([$box yMin] + [$box yMax]) / 2}]
                set key [node "$layer $x $y"]
                dict set pin_at $key [$bt getName]
                set found [tap_wires $wires taps $layer $x $y $key]
                if {!$found} { error "$name: block pin [$bt getName] meets no wire" }
            }
        }
    }
    for {set i 0} {$i < [llength $wires]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $wires]} {incr j} {
            set a [lindex $wires $i]
            set b [lindex $wires $j]
            if {[lindex $a 0] ne [lindex $b 0]} continue
            lassign $a layer axl ayl axh ayh
            lassign $b - bxl byl bxh byh
            if {$axl > $bxh || $bxl > $axh || $ayl > $byh || $byl > $ayh} continue
            if {[vertical $a] == [vertical $b]} { error "$name: two $layer wires overlap along their length" }
            set v [expr {[vertical $a] ? $a : $b}]
            set x [expr {([lindex $v 1] + [lindex $v 3]) / 2}]
            set y [expr {[vertical $a] ? ($byl + $byh) / 2 : ($ayl + $ayh) / 2}]
            set key [node "$layer $x $y"]
            lset taps $i [concat [lindex $taps $i] [list [list [axial $a $x $y] $key]]]
            lset taps $j [concat [lindex $taps $j] [list [list [axial $b $x $y] $key]]]
        }
    }

    # Wire pieces
    set caps [dict create]
    for {set i 0} {$i < [llength $wires]} {incr i} {
        set w [lindex $wires $i]
        lassign $w layer xl yl xh yh
        set width [expr {min($xh - $xl, $yh - $yl)}]
        set ohms_per_dbu [expr {$::sheet_ohms($layer) / $width}]
        if {$ohms_per_dbu <= 0} { error "$layer has no sheet resistance in the technology LEF" }
        set ff_per_dbu [expr {[est::layer_capacitance [$::tech findLayer $layer] $scene] * 1e9 / $dbu}]
        if {$ff_per_dbu <= 0} { error "setRC.tcl gives $layer no capacitance" }
        # Ends of the centre line, half a width inside the box
        set half [expr {$width / 2.0}]
        if {[vertical $w]} {
            set x [expr {($xl + $xh) / 2}]
            set lo [expr {$yl + $half}]
            set hi [expr {$yh - $half}]
            set ends [list [list $lo "$layer $x $lo"] [list $hi "$layer $x $hi"]]
        } else {
            set y [expr {($yl + $yh) / 2}]
            set lo [expr {$xl + $half}]
            set hi [expr {$xh - $half}]
            set ends [list [list $lo "$layer $lo $y"] [list $hi "$layer $hi $y"]]
        }
        set points [lsort -real -index 0 [concat [lindex $taps $i] $ends]]
        set previous [lindex $points 0]
        node [lindex $previous 1]
        foreach point [lrange $points 1 end] {
            node [lindex $point 1]
            set length [expr {[lindex $point 0] - [lindex $previous 0]}]
            if {$length <= 0} {
                join_nodes [lindex $previous 1] [lindex $point 1]
            } else {
                lappend resistors [list [lindex $previous 1] [lindex $point 1] [expr {$length * $ohms_per_dbu}]]
                foreach end [list $previous $point] {
                    dict set caps [lindex $end 1] [expr {[value_of $caps [lindex $end 1]] + $length * $ff_per_dbu / 2}]
                }
            }
            set previous $point
        }
    }

    # Nodes and SPEF names
    set spef_name [dict create]
    set count 0
    foreach key [array names ::alias] {
        set r [root $key]
        if {[dict exists $pin_at $key]} {
            set pin [dict get $pin_at $key]
            if {[dict exists $spef_name $r] && [dict get $spef_name $r] ne $pin} {
                error "$name: pins [dict get $spef_name $r] and $pin meet at one point"
            }
            dict set spef_name $r $pin
        }
    }
    foreach key [lsort [array names ::alias]] {
        set r [root $key]
        if {![dict exists $spef_name $r]} { dict set spef_name $r "$name:[incr count]" }
    }
    set merged_caps [dict create]
    dict for {key c} $caps {
        set n [dict get $spef_name [root $key]]
        dict set merged_caps $n [expr {[value_of $merged_caps $n] + $c}]
    }
    set edges {}
    foreach r $resistors {
        lassign $r a b ohms
        set na [dict get $spef_name [root $a]]
        set nb [dict get $spef_name [root $b]]
        if {$na ne $nb} { lappend edges [list $na $nb $ohms] }
    }

    # Connectivity from the block pin
    set ports [lmap bt [$net getBTerms] { $bt getName }]
    if {[llength $ports] != 1} { error "$name has [llength $ports] block pins, not one" }
    set reached [dict create [lindex $ports 0] 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach e $edges {
            lassign $e a b
            if {[dict exists $reached $a] != [dict exists $reached $b]} {
                dict set reached $a 1
                dict set reached $b 1
                set grown 1
            }
        }
    }
    foreach n [lsort -unique [dict values $spef_name]] {
        if {![dict exists $reached $n]} { error "$name: node $n is not connected to block pin [lindex $ports 0]" }
    }
    set loads {}
    foreach it [$net getITerms] {
        set pin "[[$it getInst] getName]:[[$it getMTerm] getName]"
        if {![dict exists $reached $pin]} { error "$name: the wiring does not reach $pin" }
        lappend loads $pin
    }

    # SPEF
    set total 0.0
    dict for {n c} $merged_caps { set total [expr {$total + $c}] }
    set text "*D_NET $name [format %.6g $total]\n*CONN\n*P $name I\n"
    foreach pin [lsort -dictionary $loads] { append text "*I $pin I\n" }
    append text "*CAP\n"
    set i 0
    dict for {n c} $merged_caps { append text "[incr i] $n [format %.6g $c]\n" }
    append text "*RES\n"
    set i 0
    foreach e $edges { append text "[incr i] [lindex $e 0] [lindex $e 1] [format %.6g [lindex $e 2]]\n" }
    append text "*END\n"
    puts [format "sta: %s drawn as special wiring, %d nodes, %.2f fF of wire" $name [dict size $merged_caps] $total]
    return $text
}

set clock_spef $out/${corner_name}_clock.spef
set f [open $clock_spef w]
puts $f [join [list {*SPEF "ieee 1481-1999"} "*DESIGN \"[$block getName]\"" {*DATE ""} {*VENDOR "Itrim"} \
                    {*PROGRAM "demo/sta.tcl"} {*VERSION "1"} {*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"} \
                    {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER []} \
                    {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} ""] "\n"]
foreach net [$block getNets] {
    if {[$net isSpecial] && [$net getSigType] eq "SIGNAL" && [$net getSWires] ne ""} {
        puts $f [special_net_spef $net]
    }
}
close $f
clean read_spef $out/$corner_name.spef
clean read_spef $clock_spef

# Every signal net of a timed pin must carry parasitics. Pins left unannotated may only be
# unconnected or on the VBIAS nets, which are special wiring of another kind.
tee -quiet -variable text {report_parasitic_annotation -report_unannotated}
foreach line [split $text "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} continue
    if {[regexp {^(.*)/([^/]*)$} $pin - inst_name pin_name]} {
        set db_net [[[$block findInst $inst_name] findITerm $pin_name] getNet]
    } else {
        set db_net [[$block findBTerm $pin] getNet]
    }
    if {$db_net eq "NULL" || ([$db_net isSpecial] && [$db_net getSigType] ne "SIGNAL")} continue
    error "no parasitics on [$db_net getName], driven by $pin"
}

# CLOCKS
# 10 GHz, the clock of the block's skew runs. CKN carries the complement of CK and is a
# clock of its own, because the trigger's u_trig_m takes it on its CK pin. Every other CKN
# and DN pin has no arc in the Liberty, so those pins count as load on their nets and
# nothing more.
set period 100.0
set edge 14.0
create_clock -name CK -period $period [get_ports CK]
create_clock -name CKN -period $period -waveform [list [expr {$period / 2}] $period] [get_ports CKN]
set_propagated_clock [all_clocks]
set_input_transition $edge [get_ports {CK CKN}]

# INPUTS
# Data changes at the falling clock edge, so the rising edge samples the middle of the bit.
# DN gets the same delay and edge as D, although no arc starts at it.
set data_ports [get_ports {D0 D1 D2 D3 DN0 DN1 DN2 DN3}]
set_input_delay [expr {$period / 2}] -clock CK $data_ports
set_input_transition $edge $data_ports

# OUTPUTS
# Each output pair carries the load of the dff bench, the clock pairs of four itrim_latch
# (QE on four CK pins, QEN on four CKN pins), as the Liberty gives them. The block's outputs
# are timed against the next rising edge of CK with no external delay.
set latch_ck [get_property [get_lib_pins itrim_latch/CK] capacitance]
set latch_ckn [get_property [get_lib_pins itrim_latch/CKN] capacitance]
set true_outputs {QE0 QE1 QE2 QE3 TQE}
set complement_outputs {QEN0 QEN1 QEN2 QEN3 TQEN}
set_load [expr {4 * $latch_ck}] [get_ports $true_outputs]
set_load [expr {4 * $latch_ckn}] [get_ports $complement_outputs]
set_output_delay 0 -clock CK [get_ports [concat $true_outputs $complement_outputs]]
puts [format "sta: clock %.0f ps, edges %.0f ps, data at %.0f ps, loads %.2f fF (QE) and %.2f fF (QEN)" \
          $period $edge [expr {$period / 2}] [expr {4 * $latch_ck}] [expr {4 * $latch_ckn}]]

# SETUP CHECKS
tee -quiet -variable text {check_setup -verbose}
if {[string trim $text] ne ""} { error "constraints incomplete:\n$text" }

# CLOCK TO OUTPUT
# Path ends do not outlive the next search, so each is read into a dict at once.
proc worst_path {to delay} {
    set ends [find_timing_paths -to $to -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} { error "no constrained $delay path to [get_full_name $to]" }
    set path_end [lindex $ends 0]
    # A start on a cell pin is named by its instance (the design is flat), a port by itself
    set start [get_full_name [get_property $path_end startpoint]]
    return [dict create clock [get_property [get_property $path_end startpoint_clock] name] \
                start [regsub {/[^/]*$} $start ""] \
                end [get_full_name [get_property $path_end endpoint]] \
                arrival [get_property [lindex [get_property $path_end points] end] arrival] \
                slack [get_property $path_end slack]]
}
proc path_line {path} {
    return [format "%s -> %s from %s, arrival %.2f ps, slack %.2f ps" [dict get $path clock] \
                [dict get $path end] [dict get $path start] [dict get $path arrival] [dict get $path slack]]
}
# Least slack, and of equal slacks the one met first, so ties come out the same in every run
proc worse {a b} {
    if {$a eq ""} { return $b }
    if {[dict get $b slack] < [dict get $a slack]} { return $b }
    return $a
}
set failures 0
set worst ""
set paths {}
foreach name [lsort -dictionary [concat $true_outputs $complement_outputs]] {
    set port [get_ports $name]
    report_checks -path_delay max -to $port -format full_clock_expanded -fields {slew cap input_pin} -digits 2
    set path [worst_path $port max]
    if {[dict get $path slack] < 0} { incr failures }
    lappend paths $path
    set worst [worse $worst $path]
}

# DATA CHECKS
set data_pins {}
foreach inst $timed { lappend data_pins [get_pins $inst/D] }
report_checks -path_delay min_max -to $data_pins -group_path_count 100 -format end -digits 2
report_checks -path_delay max -to $data_pins -format full_clock_expanded -fields {slew cap input_pin} -digits 2
report_checks -path_delay min -to $data_pins -format full_clock_expanded -fields {slew cap input_pin} -digits 2
set checks {}
foreach delay {max min} {
    set least ""
    foreach pin $data_pins {
        set path [worst_path $pin $delay]
        if {[dict get $path slack] < 0} { incr failures }
        set least [worse $least $path]
    }
    dict set checks $delay $least
}

# LIMITS
report_check_types -max_slew -max_capacitance -violators
set limit_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]

# SUMMARY
foreach path $paths { puts "sta: [path_line $path]" }
set retiming [lmap path $paths { expr {[string match QE* [dict get $path end]] ? $path : [continue]} }]
set arrivals [lmap path $retiming { dict get $path arrival }]
set latest ""
foreach path $retiming { set latest [worse $latest $path] }
puts [format "sta: retiming outputs arrive from %.2f to %.2f ps, latest %s" [tcl::mathfunc::min {*}$arrivals] \
          [tcl::mathfunc::max {*}$arrivals] [path_line $latest]]
puts "sta: worst path [path_line $worst]"
puts "sta: worst setup [path_line [dict get $checks max]]"
puts "sta: worst hold [path_line [dict get $checks min]]"
puts "sta: $failures violated paths, $limit_violations slew or capacitance limits exceeded"
if {$failures || $limit_violations} { exit 1 }
