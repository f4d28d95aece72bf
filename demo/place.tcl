# INPUTS
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/demo"}]
file mkdir $out
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set cell_lefs {lef/itrim_site.lef lef/itrim_latch.lef lef/itrim_dff.lef lef/itrim_bias.lef lef/itrim_term.lef}
foreach f [list $tech_lef {*}$cell_lefs demo/itrim_demo.v] {
    if {![file exists $f]} { error "missing input $f" }
}
read_lef $tech_lef
foreach f $cell_lefs { read_lef $f }
read_verilog demo/itrim_demo.v
link_design itrim_demo

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc um {v} { return [expr {round($v * $::dbu)}] }

# CELL LIST
set dffs {}
set trig {}
set bias {}
set terms {}
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    switch -- $m {
        itrim_dff   { lappend dffs [$inst getName] }
        itrim_latch { lappend trig [$inst getName] }
        itrim_bias  { lappend bias [$inst getName] }
        itrim_term  { lappend terms [$inst getName] }
        default     { error "no place for cell $m ([$inst getName])" }
    }
}
set dffs [lsort -dictionary $dffs]
# One trigger latch a row, u_trig_m in row 0
set trig [lsort -dictionary $trig]
set nrows [llength $trig]
if {$nrows < 2} { error "the slice needs the two trigger latches, one a row; found $nrows" }
if {[llength $bias] != $nrows} { error "the slice needs one itrim_bias a row; found [llength $bias] for $nrows rows" }
if {[llength $dffs] % $nrows != 0} { error "[llength $dffs] DFFs do not fill $nrows rows equally" }
set per_row [expr {[llength $dffs] / $nrows}]
set left [expr {$per_row / 2}]

# Terminations
# A termination must sit on a block input pair that feeds exactly one retiming DFF's D DN,
# P on D. That keeps it off the L2 clock, which it would pull to L1 (design review E1).
proc net_of {inst_name pin} {
    set net [[[$::block findInst $inst_name] findITerm $pin] getNet]
    if {$net eq "NULL"} { error "$inst_name/$pin is not connected" }
    return $net
}
proc dff_of_term {term} {
    set p [net_of $term P]
    set n [net_of $term N]
    set found {}
    foreach it [$p getITerms] {
        set inst [$it getInst]
        if {[[$inst getMaster] getName] eq "itrim_dff" && [[$it getMTerm] getName] eq "D"} {
            lappend found [$inst getName]
        }
    }
    if {[llength $found] != 1 || [$p getBTermCount] != 1 || [$n getBTermCount] != 1
        || [[net_of [lindex $found 0] DN] getName] ne [$n getName]} {
        error "$term is on [$p getName] [$n getName], not on one retiming DFF's D DN from block pins"
    }
    return [lindex $found 0]
}
set term_of [dict create]
foreach term [lsort -dictionary $terms] {
    set dff [dff_of_term $term]
    if {[dict exists $term_of $dff]} { error "$dff has two terminations, [dict get $term_of $dff] and $term" }
    dict set term_of $dff $term
}

# ROWS
set site_w [um 0.48]
set row_h [um 26.46]
proc vbias_of {name} {
    set net [[[$::block findInst $name] findITerm VBIAS] getNet]
    if {$net eq "NULL"} { error "$name/VBIAS is not connected" }
    return [$net getName]
}
set rows {}
# Each row gets its share of the DFFs with a trigger latch between them, so the two trigger
# latches stand one above the other and share the rail between the rows. The row's bias cell
# takes the left end, and the row's cells must all be on its VBIAS net, which the abutting
# cells' Metal3 tracks carry along the row. A termination stands just left of its DFF, where
# its P N stripes are 17.76 um from the DFF's D DN.
for {set r 0} {$r < $nrows} {incr r} {
    set latch [lindex $trig $r]
    set net [vbias_of $latch]
    set feed {}
    foreach b $bias { if {[vbias_of $b] eq $net} { lappend feed $b } }
    if {[llength $feed] != 1} { error "VBIAS net $net of row $r has [llength $feed] bias cells, not one" }
    set mine [lrange $dffs [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
    set row $feed
    foreach name [concat [lrange $mine 0 [expr {$left - 1}]] [list $latch] [lrange $mine $left end]] {
        if {[dict exists $term_of $name]} { lappend row [dict get $term_of $name] }
        lappend row $name
    }
    foreach name $row {
        if {[vbias_of $name] ne $net} { error "$name is in row $r but not on its VBIAS net $net" }
    }
    lappend rows $row
}
proc width_of {name} {
    return [[[$::block findInst $name] getMaster] getWidth]
}
set row_w {}
foreach row $rows {
    set w 0
    foreach name $row { incr w [width_of $name] }
    lappend row_w $w
}
set core_w [lindex $row_w 0]
# Rows must come out equally wide because no fill cell (itrim_fill) exists yet.
foreach w $row_w {
    if {$w != $core_w} { error "rows differ in width ($row_w dbu) and no fill cell exists" }
}
if {$core_w % $site_w != 0} { error "row width $core_w dbu is not a whole number of sites" }

# FLOORPLAN
# The margin holds the block pins, their Metal4 runs and the outer rails' halves that
# route.tcl draws. 10.08 um is 21 Metal2 pitches and 24 Metal3 pitches.
set margin [um 10.08]
set core_h [expr {$nrows * $row_h}]
set die_w [expr {$core_w + 2 * $margin}]
set die_h [expr {$core_h + 2 * $margin}]
# Rows are made here rather than by initialize_floorplan, which snaps the core corner to a
# whole row height from the die origin (doc/design_review.rst, P6).
$block setDieArea [odb::new_Rect 0 0 $die_w $die_h]
$block setCoreArea [odb::new_Rect $margin $margin [expr {$margin + $core_w}] [expr {$margin + $core_h}]]
set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite itrim_site] ne "NULL"} { set site [$lib findSite itrim_site] }
}
if {$site eq "NULL"} { error "no site itrim_site in the LEF" }
for {set r 0} {$r < $nrows} {incr r} {
    odb::dbRow_create $block ROW_$r $site $margin [expr {$margin + $r * $row_h}] \
        [expr {$r % 2 ? "MX" : "R0"}] HORIZONTAL [expr {$core_w / $site_w}] $site_w
}

# ROUTING TRACKS
# Tracks follow the cells' pin grid. Metal2 and Metal4 sit at x = (k + 0.5) 0.48 um from the
# core's left edge, Metal3 and Metal5 at y = (k + 0.5) 0.42 um from its bottom edge.
set off48 [expr {($margin + [um 0.24]) % [um 0.48]}]
set off42 [expr {($margin + [um 0.21]) % [um 0.42]}]
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset [expr {$off42 / double($dbu)}] -y_pitch 0.42
make_tracks Metal2 -x_offset [expr {$off48 / double($dbu)}] -x_pitch 0.48 -y_offset [expr {$off42 / double($dbu)}] -y_pitch 0.42
make_tracks Metal3 -x_offset [expr {$off48 / double($dbu)}] -x_pitch 0.48 -y_offset [expr {$off42 / double($dbu)}] -y_pitch 0.42
make_tracks Metal4 -x_offset [expr {$off48 / double($dbu)}] -x_pitch 0.48 -y_offset [expr {$off42 / double($dbu)}] -y_pitch 0.42
make_tracks Metal5 -x_offset [expr {$off48 / double($dbu)}] -x_pitch 0.48 -y_offset [expr {$off42 / double($dbu)}] -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28

# INSTANCES
set r 0
foreach row $rows {
    set x $margin
    set y [expr {$margin + $r * $row_h}]
    set orient [expr {$r % 2 ? "MX" : "R0"}]
    foreach name $row {
        set inst [$block findInst $name]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        incr x [width_of $name]
    }
    incr r
}

# BLOCK PINS
# Centre x of a pin's Metal2 stripe, its only 0.21 um wide Metal2 shape
proc pin_x {inst_name pin} {
    set inst [$::block findInst $inst_name]
    set it [$inst findITerm $pin]
    set found {}
    foreach mpin [[$it getMTerm] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq "Metal2" && [$box getDX] == [um 0.21]} {
                lappend found [expr {([$box xMin] + [$box xMax]) / 2}]
            }
        }
    }
    if {[llength $found] != 1} { error "$inst_name/$pin has [llength $found] Metal2 pin stripes, not one" }
    # R0 and MX both keep the master x
    if {[$inst getOrient] ni {R0 MX}} { error "$inst_name is [$inst getOrient]" }
    return [expr {[lindex [$inst getLocation] 0] + [lindex $found 0]}]
}
# Row index, 0 at the bottom
proc row_of {inst_name} {
    set y [[$::block findInst $inst_name] getLocation]
    return [expr {([lindex $y 1] - $::margin) / $::row_h}]
}
set pin_w [um 0.2]
set pin_l [um 1.0]
proc put_pin {name x edge} {
    set y [expr {$edge eq "bottom" ? $::pin_l / 2 : $::die_h - $::pin_l / 2}]
    place_pin -pin_name $name -layer Metal4 -location [list [expr {$x / double($::dbu)}] [expr {$y / double($::dbu)}]] \
        -pin_size [list [expr {$::pin_w / double($::dbu)}] [expr {$::pin_l / double($::dbu)}]] -placed_status
}
# A signal pin goes on Metal4 at the edge nearer its load's row and at the load pin's x, so
# P and N start one track apart. Of several loads the pin takes the one with gate area in its
# LEF (an antenna model), the input stage. The router reaches a load without gate area, such
# as a termination's resistor, from there.
proc pin_by_load {name} {
    set net [$::block findNet $name]
    set its [$net getITerms]
    if {[llength $its] > 1} {
        set gated {}
        foreach it $its {
            if {[[$it getMTerm] hasDefaultAntennaModel]} { lappend gated $it }
        }
        if {[llength $gated] != 1} {
            error "block pin $name feeds [llength $its] cell pins, [llength $gated] of them with gate area, not one"
        }
        set its $gated
    }
    if {[llength $its] != 1} { error "block pin $name feeds no cell pin" }
    set it [lindex $its 0]
    set inst [[$it getInst] getName]
    set edge [expr {[row_of $inst] == 0 ? "bottom" : "top"}]
    put_pin $name [pin_x $inst [[$it getMTerm] getName]] $edge
}
foreach bt [$block getBTerms] {
    set name [$bt getName]
    if {$name in {CK CKN VCC VEE}} continue
    pin_by_load $name
}
# Clock pair pins
# CK and CKN go on the bottom edge on adjacent tracks, two tracks left of the clock stripes of
# the trigger latch whose CK pin takes the block's CK. route.tcl runs the trunk up from here,
# and the offset keeps it clear of the other trigger latch's clock stripes in the same column.
set straight {}
foreach t $trig {
    foreach i [[$block findNet CK] getITerms] {
        if {[[$i getInst] getName] eq $t && [[$i getMTerm] getName] eq "CK"} { set straight $t }
    }
    if {$straight ne ""} break
}
if {$straight eq ""} { error "no trigger latch has its CK pin on the block's CK" }
set xck [expr {[pin_x $straight CK] - 2 * [um 0.48]}]
put_pin CK $xck bottom
put_pin CKN [expr {$xck + [um 0.48]}] bottom
# VCC and VEE pins are made by route.tcl on its straps.

write_def $out/1_place.def
write_db $out/1_place.odb
puts "itrim_demo placed: [llength $rows] rows of [expr {$core_w / double($dbu)}] um, die [expr {$die_w / double($dbu)}] x [expr {$die_h / double($dbu)}] um"
