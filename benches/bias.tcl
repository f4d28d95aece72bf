#!/usr/bin/env tclsh

set bench bias
source [file join [file dirname [info script]] lib.tcl]
bench_env

# SETTINGS
set grid_vdd {2.97 3.3 3.63}
set grid_temp {-40 25 125}
set tail_vc_drop 1.85 ;# tail collector below vdd, where the latch's clock pair holds it
set run_um 250 ;# row run fed by one bias cell (architecture, section 5)
set pitch_um 38.88 ;# itrim_latch width, one tail
set track_ohm_sq 0.103 ;# Metal2 to Metal5 sheet resistance
set track_um 2.1 ;# VBIAS track width of the template
set tails_max [expr {int(ceil($run_um / $pitch_um))}]
set segment_ohm [format %.6g [expr {$track_ohm_sq * $pitch_um / $track_um}]]

# CORNER TEMPERATURE
if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
    die "SIGNOFF_TEMP is not set or not a number"
}
set temp $::env(SIGNOFF_TEMP)

# The grid decks write their own .temp, so the header's one line is dropped from a copy.
# It must name the corner's temperature, because the load deck keeps it.
set f [open $header]; set text [read $f]; close $f
set models {}
set temps {}
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.temp\s+(\S+)\s*$} $line -> t]} { lappend temps $t; continue }
    if {[regexp -nocase {^\s*\.temp\M} $line]} { die "cannot read the header's .temp line: $line" }
    lappend models $line
}
if {[llength $temps] != 1} { die "the header has [llength $temps] .temp lines, not one" }
if {![string is double -strict [lindex $temps 0]] || [lindex $temps 0] != $temp} {
    die "the header's .temp [lindex $temps 0] is not SIGNOFF_TEMP $temp"
}
set models_file [file normalize [file join $dir bias_models.spice]]
set f [open $models_file w]; puts $f [join $models \n]; close $f

# NETLIST
set subckts [read_netlist {itrim_bias itrim_latch}]

# Parameters (name=value words) of one instance line of CELL
proc instance_params {cell name} {
    set f [open $::netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} { set inside [expr {[string tolower [lindex $words 1]] eq $cell}]; continue }
        if {$head eq ".ends"} { set inside 0; continue }
        if {$inside && $head eq $name} { return [lsearch -all -inline $words *=*] }
    }
    die "$cell has no instance $name"
}

# The standard tail copies the latch's own, its npn13G2 on VBIAS and the rppd from that
# emitter to VEE.
set latch_tails {}
foreach h [dict get $subckts itrim_latch hbts] {
    if {[lindex $h 2] eq "vbias"} { lappend latch_tails $h }
}
if {[llength $latch_tails] != 1} { die "itrim_latch has [llength $latch_tails] npn13G2 with the base on VBIAS, not one" }
lassign [lindex $latch_tails 0] tail_name - - tail_emitter
set tail_params [instance_params itrim_latch $tail_name]
if {[string tolower [lsearch -inline -regexp $tail_params {(?i)^nx=}]] ni {nx=1 ""}} {
    die "itrim_latch's tail $tail_name is not Nx = 1: $tail_params"
}
set re_names {}
foreach s [dict get $subckts itrim_latch subs] {
    lassign $s name model nodes
    if {$model eq "rppd" && [lrange $nodes 0 1] eq [list $tail_emitter vee]} { lappend re_names $name }
}
if {[llength $re_names] != 1} { die "itrim_latch has [llength $re_names] rppd from $tail_emitter to VEE, not one" }
set re_params [instance_params itrim_latch [lindex $re_names 0]]

# DECK PIECES
proc level {vdd below} { return [format %.6g [expr {$vdd - $below}]] }

# A tail of NX devices and NX emitter resistors, its collector held by its own source
proc tail {name nx base vdd} {
    set t "Vc$name c$name vee [level $vdd $::tail_vc_drop]\n"
    append t "X$name c$name $base e$name vee npn13G2 Nx=$nx\n"
    for {set k 1} {$k <= $nx} {incr k} { append t "Xre${name}_$k e$name vee vee rppd $::re_params\n" }
    return $t
}

proc deck_head {title models temp vdd} {
    set d "* $title (written by benches/bias.tcl)\n.include $models\n"
    if {$temp ne ""} { append d ".temp $temp\n" }
    append d ".include $::netlist\n[options]"
    append d "Vvcc vcc 0 $vdd\nVvee vee 0 0\n"
    append d [temperature_probe]
    return $d
}

proc run_op {deck text prints} {
    append text [control] "op\n"
    foreach p $prints { append text "print $p\n" }
    append text "quit\n.endc\n.end\n"
    set out [spice $deck $text]
    set values {}
    foreach p $prints { dict set values $p [value $out $p] }
    return $values
}

proc json {pairs} {
    set items {}
    foreach {k v} $pairs { lappend items "\"$k\": $v" }
    return "\{[join $items {, }]\}"
}

# TAILS FED
# One bias cell for each count of tails, and a row with the tails hung along the track at
# one segment per latch
set d [deck_head "itrim_bias feeding 1 to $tails_max tails, and a row" $header "" $vdd]
set prints {v(probe) v(vcc)}
for {set n 1} {$n <= $tails_max} {incr n} {
    append d [instance Xbias$n itrim_bias [list VBIAS vb$n VCC vcc VEE vee]]
    append d "Vbase$n vb$n bus$n 0\n"
    for {set k 1} {$k <= $n} {incr k} { append d [tail l${n}_$k 1 bus$n $vdd] }
    lappend prints v(vb$n) i(vbase$n) i(vcl${n}_1)
}
append d [instance Xrow itrim_bias {VBIAS r0 VCC vcc VEE vee}]
for {set k 1} {$k <= $tails_max} {incr k} {
    append d "Rtrack$k r[expr {$k - 1}] r$k $segment_ohm\n"
    append d [tail r$k 1 r$k $vdd]
}
lappend prints v(r0) v(r$tails_max) i(vcr1) i(vcr$tails_max)
set v [run_op bias_load.cir $d $prints]

set load {}
for {set n 1} {$n <= $tails_max} {incr n} {
    lappend load [json [list tails $n tail_a [expr {-[dict get $v i(vcl${n}_1)]}] \
                            vbias_v [dict get $v v(vb$n)] base_a [dict get $v i(vbase$n)]]]
}
set row [json [list cell_v [dict get $v v(r0)] far_v [dict get $v v(r$tails_max)] \
                   near_a [expr {-[dict get $v i(vcr1)]}] far_a [expr {-[dict get $v i(vcr$tails_max)]}]]]
set load_seen [json [list temp_seen [dict get $v v(probe)] vdd_seen [dict get $v v(vcc)]]]

# SUPPLY AND TEMPERATURE
# The Nx = 2 and Nx = 4 tails and the latch hang on a unity buffer of VBIAS and add nothing
# to the cell's load of tails_max tails.
set grid {}
foreach t $grid_temp {
    foreach vs $grid_vdd {
        set d [deck_head "itrim_bias with $tails_max tails, $vs V, $t C" $models_file $t $vs]
        append d "Vsense vbias bus 0\n"
        append d [instance Xbias itrim_bias {VBIAS vbias VCC vcc VEE vee}]
        for {set k 1} {$k <= $tails_max} {incr k} { append d [tail t$k 1 bus $vs] }
        append d "Ebuffer buf vee bus vee 1\n"
        append d [tail n2 2 buf $vs] [tail n4 4 buf $vs]
        append d "Vvccl vccl 0 $vs\nVd d vee $vs\nVdn dn vee [level $vs 0.3]\n"
        append d "Vck ck vee [level $vs 0.9]\nVckn ckn vee [level $vs 1.2]\n"
        append d [instance Xlatch itrim_latch {D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen VBIAS buf VCC vccl VEE vee}]
        set v [run_op [format "bias_%gV_%gC.cir" $vs $t] $d \
                   {v(probe) v(vcc) v(vbias) i(vsense) i(vct1) i(vcn2) i(vcn4) i(vvcc) v(q) v(qn)}]
        lappend grid [json [list vdd $vs temp $t temp_seen [dict get $v v(probe)] vdd_seen [dict get $v v(vcc)] \
                                tail_a [expr {-[dict get $v i(vct1)]}] nx2_a [expr {-[dict get $v i(vcn2)]}] \
                                nx4_a [expr {-[dict get $v i(vcn4)]}] vbias_v [dict get $v v(vbias)] \
                                base_a [dict get $v i(vsense)] supply_a [expr {-[dict get $v i(vvcc)]}] \
                                q_v [dict get $v v(q)] qn_v [dict get $v v(qn)]]]
    }
}

# FIGURES
set data [file join $dir bias.json]
set f [open $data w]
puts $f [json [list vdd [expr {double($vdd)}] temp [expr {double($temp)}] tails_max $tails_max load_seen $load_seen \
                   load "\[[join $load {, }]\]" row $row grid "\[[join $grid {, }]\]"]]
close $f
if {[catch {exec python3 -m itrim.bias $data} out]} { die "itrim.bias: $out" }
puts "# track segment $segment_ohm ohm a latch, tail emitter resistor $re_params"
puts $out
