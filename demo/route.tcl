# INPUTS
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/demo"}]
if {![file exists $out/1_place.odb]} { error "missing $out/1_place.odb: run demo/place.tcl first" }
read_db $out/1_place.odb
set_thread_count [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 1}]
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]
proc um {v} { return [expr {round($v * $::dbu)}] }
proc layer {name} {
    set l [$::tech findLayer $name]
    if {$l eq "NULL" || $l eq ""} { error "no layer $name in the technology LEF" }
    return $l
}
set core [$block getCoreArea]
set die [$block getDieArea]

# 1. SUPPLY
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
# The 6.0 um rails cover both cells' 3.0 um rails where rows meet and reach 3.0 um past
# the outer rows.
add_pdn_stripe -grid grid -layer Metal1 -width 6.0 -followpins
set strap_w 2.2
set pitch 30.24
# VEE strap centres at 10.08 um + k 30.24 um from the core's left edge, VCC 15.12 um further.
# The straps run from the die's bottom edge to its top edge and are the block's supply pins.
add_pdn_stripe -grid grid -layer TopMetal1 -width $strap_w -pitch $pitch \
    -offset 10.08 -spacing [expr {$pitch / 2 - $strap_w}] \
    -starts_with GROUND -extend_to_boundary
# Each 2.2 x 6.0 um crossing gets 12 x 4 cuts of Via1 to Via4 (0.4 mA a cut) and 6 x 2
# TopVia1 cuts (1.4 mA a cut in the technology LEF), against 4.9 mA a rail.
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# 2. VBIAS
# Each row's bias cell drives the row's own VBIAS net, and the abutting cells' Metal3 tracks
# carry it with no wire. Keep the rows' nets apart, because two bias cells on one net do not
# share the load and the idle one's beta helper would go over the 1.4 V VCE bar.
foreach net [$block getNets] {
    foreach it [$net getITerms] {
        if {[[$it getMTerm] getName] ne "VBIAS"} continue
        # Special, so the router leaves it alone
        $net setSpecial
        # ANALOG keeps the bias line out of the pair measure in itrim/pairs.py.
        $net setSigType ANALOG
        break
    }
}

# 3. CLOCK PAIR
# The pair is drawn here as special wiring, P and N on adjacent tracks throughout, because the
# router built CK and CKN as two trees 19 to 93 um apart in length (doc/design_review.rst, P3).
# A Metal4 trunk runs up from the block pins, a Metal5 branch pair in each row feeds Metal4
# drops to the loads.
set wire_w [um 0.2]
set hw [expr {$wire_w / 2}]
set m3 [layer Metal3]
set m4 [layer Metal4]
set m5 [layer Metal5]
foreach v {Via2_YY Via3_YY Via3_XY Via4_YX} {
    set via($v) [$tech findVia $v]
    if {$via($v) eq "NULL"} { error "no via $v in the technology LEF" }
}
set row_h [[lindex [$block getRows] 0] getBBox]
set row_h [expr {[$row_h yMax] - [$row_h yMin]}]
set x0 [$core xMin]
set y0 [$core yMin]
proc snap_x {x} {
    # Nearest Metal4 track, x = core left + (k + 0.5) 0.48 um
    set p [um 0.48]
    set k [expr {round(double($x - $::x0 - $p / 2) / $p)}]
    return [expr {$::x0 + $p / 2 + $k * $p}]
}
# Cell y to block y, R0 and MX rows
proc abs_y {inst ycell} {
    set iy [lindex [$inst getLocation] 1]
    switch -- [$inst getOrient] {
        R0 { return [expr {$iy + $ycell}] }
        MX { return [expr {$iy + $::row_h - $ycell}] }
        default { error "[$inst getName] is [$inst getOrient]" }
    }
}
# Pin shapes on one layer, cell frame
proc mterm_boxes {mterm layer} {
    set out {}
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq $layer} {
                lappend out [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    return $out
}
proc pin_boxes {iterm layer} { return [mterm_boxes [$iterm getMTerm] $layer] }
# Clock nets, P then N
set ck_nets [list [$block findNet CK] [$block findNet CKN]]
foreach n $ck_nets {
    if {$n eq "NULL"} { error "no net CK or CKN" }
    $n setSpecial
    set ckw($n) [odb::dbSWire_create $n ROUTED]
}
# Clock iterms of each load, by net
set loads {}
foreach side {0 1} {
    foreach it [[lindex $ck_nets $side] getITerms] {
        dict lappend loads [[$it getInst] getName] $side $it
    }
}
# Landings, drawn as found. drops(row) lists side, x and landing y of each.
array set drops {}
dict for {iname sides} $loads {
    set inst [$block findInst $iname]
    if {[dict size $sides] != 2} { error "$iname does not take both CK and CKN" }
    set row [expr {([lindex [$inst getLocation] 1] - $y0) / $row_h}]
    set ix [lindex [$inst getLocation] 0]
    set its [list [dict get $sides 0] [dict get $sides 1]]
    set runs [list [pin_boxes [lindex $its 0] Metal3] [pin_boxes [lindex $its 1] Metal3]]
    if {[llength [lindex $runs 0]] == 1 && [llength [lindex $runs 1]] == 1} {
        # DFF, Via3 onto its Metal3 clock runs
        # The cell's CK pin takes the track nearest the middle of the runs' common length and
        # CKN the next track right.
        lassign [lindex $runs 0 0] ax1 - ax2 -
        lassign [lindex $runs 1 0] bx1 - bx2 -
        set lo [expr {max($ax1, $bx1) + [um 0.5]}]
        set hi [expr {min($ax2, $bx2) - [um 0.5]}]
        if {$hi - $lo < [um 0.48]} { error "$iname: its clock runs overlap too little" }
        set xl [snap_x [expr {$ix + ($lo + $hi) / 2}]]
        foreach side {0 1} {
            set it [lindex $its $side]
            set x [expr {[[$it getMTerm] getName] eq "CK" ? $xl : $xl + [um 0.48]}]
            lassign [lindex $runs $side 0] - ry1 - ry2
            set y [abs_y $inst [expr {($ry1 + $ry2) / 2}]]
            odb::dbSBox_create $ckw([lindex $ck_nets $side]) $via(Via3_XY) $x $y STRIPE
            lappend drops($row) [list $side $x $y]
        }
    } elseif {[llength [lindex $runs 0]] == 0 && [llength [lindex $runs 1]] == 0} {
        # Latch, Via2 and Via3 stacked 0.6 um below the stripe top
        # The 0.21 x 0.76 um Metal3 patch meets the 0.144 um2 Metal3 minimum area.
        foreach side {0 1} {
            set it [lindex $its $side]
            set st [pin_boxes $it Metal2]
            if {[llength $st] != 1} { error "$iname/[[$it getMTerm] getName]: [llength $st] Metal2 stripes" }
            lassign [lindex $st 0] sx1 sy1 sx2 sy2
            set x [expr {$ix + ($sx1 + $sx2) / 2}]
            if {$x != [snap_x $x]} { error "$iname/[[$it getMTerm] getName] is off the Metal4 tracks" }
            set yc [expr {$sy2 - [um 0.6]}]
            # Keep the patch 0.24 um from the cell's own Metal3 (obstructions and other pins),
            # the spacing beside a wide Metal3 wire.
            set px1 [expr {($sx1 + $sx2) / 2 - [um 0.345]}]
            set px2 [expr {($sx1 + $sx2) / 2 + [um 0.345]}]
            set py1 [expr {$yc - [um 0.62]}]
            set py2 [expr {$yc + [um 0.62]}]
            set master [$inst getMaster]
            set m3_shapes {}
            foreach ob [$master getObstructions] {
                if {[[$ob getTechLayer] getName] eq "Metal3"} {
                    lappend m3_shapes [list [$ob xMin] [$ob yMin] [$ob xMax] [$ob yMax]]
                }
            }
            foreach mt [$master getMTerms] {
                if {[$mt getName] ni {CK CKN}} { lappend m3_shapes {*}[mterm_boxes $mt Metal3] }
            }
            foreach b $m3_shapes {
                lassign $b bx1 by1 bx2 by2
                if {$bx1 < $px2 && $bx2 > $px1 && $by1 < $py2 && $by2 > $py1} {
                    error "$iname/[[$it getMTerm] getName]: no room for a Metal3 landing on the stripe"
                }
            }
            set y [abs_y $inst $yc]
            set n [lindex $ck_nets $side]
            odb::dbSBox_create $ckw($n) $m3 [expr {$x - [um 0.105]}] [expr {$y - [um 0.38]}] \
                [expr {$x + [um 0.105]}] [expr {$y + [um 0.38]}] STRIPE
            odb::dbSBox_create $ckw($n) $via(Via2_YY) $x $y STRIPE
            odb::dbSBox_create $ckw($n) $via(Via3_YY) $x $y STRIPE
            lappend drops($row) [list $side $x $y]
        }
    } else {
        error "$iname: one clock pin has a Metal3 shape and the other not"
    }
}
# Branch y in the block, P at cell height 7.77 um and N at 8.61 um, mirrored in MX rows
proc branch_y {row side} {
    set r [lindex [$::block getRows] $row]
    set ry [[$r getBBox] yMin]
    set cy [um [expr {$side ? 8.61 : 7.77}]]
    switch -- [$r getOrient] {
        R0 { return [expr {$ry + $cy}] }
        MX { return [expr {$ry + $::row_h - $cy}] }
        default { error "row [$r getName] is [$r getOrient]" }
    }
}
# Trunk x from the block pins
foreach side {0 1} {
    set n [lindex $ck_nets $side]
    set bt [lindex [$n getBTerms] 0]
    set bbox [[lindex [$bt getBPins] 0] getBBox]
    set xt($side) [expr {([$bbox xMin] + [$bbox xMax]) / 2}]
    if {$xt($side) != [snap_x $xt($side)]} { error "block pin [$bt getName] is off the Metal4 tracks" }
}
if {$xt(1) - $xt(0) != [um 0.48]} { error "CK and CKN block pins are not on adjacent tracks, P first" }
# Branches, drops and trunk
# The twisted master latch needs no special case. Its drops land on its own stripes, and a
# Metal4 drop crosses the other net's Metal5 branch without touching it.
set rows_used [lsort -integer [array names drops]]
foreach side {0 1} {
    set n [lindex $ck_nets $side]
    set top [$die yMin]
    foreach row $rows_used {
        set yb [branch_y $row $side]
        if {$yb > $top} { set top $yb }
        # Branch to the farthest drop, Via4 onto the trunk
        set xs [list $xt($side)]
        foreach d $drops($row) { if {[lindex $d 0] == $side} { lappend xs [lindex $d 1] } }
        set xlo [tcl::mathfunc::min {*}$xs]
        set xhi [tcl::mathfunc::max {*}$xs]
        odb::dbSBox_create $ckw($n) $m5 [expr {$xlo - $hw}] [expr {$yb - $hw}] [expr {$xhi + $hw}] [expr {$yb + $hw}] STRIPE
        odb::dbSBox_create $ckw($n) $via(Via4_YX) $xt($side) $yb STRIPE
        foreach d $drops($row) {
            lassign $d s x yl
            if {$s != $side} continue
            odb::dbSBox_create $ckw($n) $m4 [expr {$x - $hw}] [expr {min($yl, $yb) - $hw}] [expr {$x + $hw}] [expr {max($yl, $yb) + $hw}] STRIPE
            odb::dbSBox_create $ckw($n) $via(Via4_YX) $x $yb STRIPE
        }
    }
    odb::dbSBox_create $ckw($n) $m4 [expr {$xt($side) - $hw}] [$die yMin] [expr {$xt($side) + $hw}] [expr {$top + $hw}] STRIPE
}

# 4. SIGNALS
# Keep signal wires on Metal3 to Metal5 and reach the Metal2 pin stripes by Via2. With Metal2
# allowed, the router laid 86 um of Metal2 jogs over the cells and put seven of eleven pairs
# on different layers (doc/design_review.rst, P4).
set_routing_layers -signal Metal3-Metal5
global_route -verbose
detailed_route -output_drc $out/2_route.drc.rpt -or_seed 1 -verbose 1
set n_drc [detailed_route_num_drvs]
if {$n_drc != 0} { error "detailed_route left $n_drc violations ($out/2_route.drc.rpt)" }

# Unrouted net check
set open {}
foreach net [$block getNets] {
    if {[$net isSpecial]} continue
    if {[$net getITermCount] + [$net getBTermCount] < 2} continue
    if {[$net getWire] eq "NULL"} { lappend open [$net getName] }
}
if {[llength $open]} { error "unrouted nets: $open" }

write_def $out/2_route.def
write_db $out/2_route.odb
puts "itrim_demo routed: [llength [$block getNets]] nets, no violation"
