# Drawing helpers for the Itrim cells' draw scripts (cells/*/draw.tcl), run by Magic in
# batch mode from the project's root. All coordinates are in um, in the cell's own frame:
# x = 0 at the left edge, y = 0 at the bottom (VEE) edge. See doc/template.md.
source magic/template.tcl
# Device variants are read-only cells copied from their GDS (make devices).
gds readonly true
addpath build/devices

namespace eval itrim {
    namespace export rect seg via1 via1_array via2 via2_stripe place place_cell port_boxes pin pin_stripe track begin finish
    variable cell ""
    variable width 0
}

proc itrim::um {v} { return [format %.3fum $v] }

# A rectangle of one Magic layer type.
proc itrim::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A wire of width w from (x1, y1) to (x2, y2), horizontal or vertical: the rectangle runs
# exactly from one point to the other and reaches w/2 to either side of the line.
proc itrim::seg {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2)}] [expr {$y1 - $h}] [expr {max($x1,$x2)}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2)}] [expr {$x1 + $h}] [expr {max($y1,$y2)}]
    } else {
        error "seg must be horizontal or vertical: $x1 $y1 $x2 $y2"
    }
}

# Via1 (Metal1 to Metal2) centred at (x, y): a 0.2 um via area, Metal1 0.05 um around it,
# Metal2 0.05 um above and below it and m2x um to each side (0.05, or 0.005 on a pin stripe).
proc itrim::via1 {x y {m2x 0.05}} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set h [expr {0.1 + $m2x}]
    rect metal2 [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# An array of nx by ny Via1 cuts centred at (x, y), for a current above one cut's 0.4 mA
# (SG13G2 Process Specification, section 2.15). Magic cuts a via area into 0.19 um squares
# 0.22 um apart, so n cuts need 0.41 n - 0.21 um; both metals reach 0.05 um beyond it.
# Neither count may pass 3 where the other does too (V1.b1 wants 0.29 um in larger arrays).
proc itrim::via1_array {x y nx ny} {
    if {$nx > 3 && $ny > 3} { error "via1_array $nx x $ny: larger than 3 x 3" }
    set hx [expr {(0.41 * $nx - 0.21) / 2.0}]
    set hy [expr {(0.41 * $ny - 0.21) / 2.0}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]
    }
    rect via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Via2 (Metal2 to Metal3) centred at (x, y); pads 0.3 x 0.5 um, so that a lone pad keeps the
# minimum area of Metal2 and Metal3 (M2.d, M3.d: 0.144 um2).
proc itrim::via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 onto a Metal2 pin stripe (0.21 um wide) centred at (x, y): the stripe itself encloses
# the 0.2 um via area by 0.005 um at its sides and runs on past it; Metal3 reaches 0.05 um
# beyond the via area on all sides.
proc itrim::via2_stripe {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The port shapes of a drawn library cell (cells/CELL/CELL.mag), in that cell's own frame:
# a dict of port name to {x1 y1 x2 y2} in um. Call it before `begin`, which loads the new cell.
proc itrim::port_boxes {cell ports} {
    addpath cells/$cell
    load $cell -silent
    if {[cellname list self] ne $cell} { error "could not load $cell" }
    # findlabel moves the box, which needs a box in the cell first.
    select top cell
    set out [dict create]
    foreach p $ports {
        select clear
        if {[catch {findlabel $p}]} { error "$cell has no label $p" }
        dict set out $p [box values]
    }
    return $out
}

# A drawn library cell (cells/CELL/CELL.mag) named INST, unflipped, with its origin at (x, y).
proc itrim::place_cell {subcell inst x y} {
    variable cell
    addpath cells/$subcell
    box [um $x] [um $y] [um $x] [um $y]
    getcell $subcell child 0 0
    identify $inst
    if {[lsearch [cellname list children $cell] $subcell] < 0} { error "could not place $subcell as $inst" }
}

# A device variant (build/devices/VARIANT.mag) named INST, as drawn, with its origin at (x, y).
proc itrim::place {variant inst x y} {
    variable cell
    if {![file exists build/devices/$variant.mag]} { error "no device variant $variant: run make devices" }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $variant child 0 0
    identify $inst
    if {[lsearch [cellname list children $cell] $variant] < 0} { error "could not place $variant as $inst" }
}

# A port: paint the shape, label it on that layer, and make it a port.
proc itrim::pin {name layer x1 y1 x2 y2 use class} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    port use $use
    port class $class
    select clear
}

# A signal pin on Metal2 track k, from y1 to y2: a vertical stripe pin_w wide.
proc itrim::pin_stripe {name k y1 y2 class} {
    variable pin_w
    set x [track $k]
    set h [expr {$pin_w / 2.0}]
    pin $name metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 signal $class
    return $x
}

# The centre x of Metal2 track k (tracks are one site apart, half a site from the edge).
proc itrim::track {k} {
    variable site_w
    return [expr {($k + 0.5) * $site_w}]
}

# Starts cell NAME, WIDTH um wide (a whole number of sites), with the template's parts:
# the VEE and VCC rails (Metal1, ports), the VBIAS track (Metal3, port; every cell has it,
# so that abutment joins it), and, where TIES is 1, a ptap1 under the VEE rail at most
# ptap_pitch apart. A cell made of library cells (TIES 0) has their ties and draws none.
proc itrim::begin {name w {ties 1}} {
    variable cell $name
    variable site_w
    variable site_h
    variable rail_w
    variable vbias_y
    variable vbias_w
    variable ptap_pitch
    variable ptap_y
    variable width $w
    set n [expr {round($width / $site_w)}]
    if {abs($n * $site_w - $width) > 1e-6} { error "width $width is not a whole number of sites" }
    load $name -silent
    select top cell
    # Start from an empty cell: the draw script is the whole layout.
    box [um -100] [um -100] [um [expr {$width + 100}]] [um [expr {$site_h + 100}]]
    erase *
    select area
    delete
    pin VEE metal1 0 0 $width $rail_w ground inout
    pin VCC metal1 0 [expr {$site_h - $rail_w}] $width $site_h power inout
    pin VBIAS metal3 0 $vbias_y $width [expr {$vbias_y + $vbias_w}] signal input
    if {!$ties} return
    # Substrate ties under the VEE rail.
    set count [expr {int(ceil(($width - 2.0) / $ptap_pitch)) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$count == 1 ? $width / 2.0 : 1.0 + $i * ($width - 2.0) / ($count - 1)}]
        place ptap1_1x1 ptap$i [expr {$x - 0.39}] $ptap_y
    }
}

# Finishes the cell: its abutment box, LEF properties, and saves cells/NAME/NAME.mag with a
# first comment line that names the generator.
proc itrim::finish {} {
    variable cell
    variable width
    variable site_h
    box [um 0] [um 0] [um $width] [um $site_h]
    # The property command reads its values in the current units (um, set by the kit's magicrc).
    property FIXED_BBOX "0 0 $width $site_h"
    property LEFclass CORE
    property LEFsite itrim_site
    property LEFsymmetry "X Y"
    select top cell
    save cells/$cell/$cell.mag
    # Magic keeps no comment of its own: put one after the first line.
    set path cells/$cell/$cell.mag
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] {
        # Magic names the device folder relative to the project's root; name it relative to
        # the cell's own folder, where Magic looks first.
        if {[regexp {^use (\S+) +(\S+) build/devices$} $line -> dev inst]} {
            set line "use $dev  $inst ../../build/devices"
        }
        # A library cell (cells/SUB/SUB.mag): named relative to the cell's own folder too.
        if {[regexp {^use (\S+) +(\S+) \S+$} $line -> sub inst] && [file exists cells/$sub/$sub.mag]} {
            set line "use $sub  $inst ../$sub"
        }
        lappend lines $line
    }
    set lines [linsert $lines 1 "# Generated by cells/$cell/draw.tcl with magic/draw_lib.tcl (make mag); do not edit."]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
}
