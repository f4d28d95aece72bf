source magic/template.tcl
# Read-only device cells (make devices)
gds readonly true
addpath build/devices

namespace eval itrim {
    namespace export rect seg via1 via1_array via2 via2_stripe place place_cell port_boxes pin pin_stripe port_class track begin finish
    variable cell ""
    variable width 0
}

# Coordinates are in um from the cell's lower-left corner (VEE edge)
proc itrim::um {v} { return [format %.3fum $v] }

# Rectangle on one layer
proc itrim::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Horizontal or vertical wire, not extended past its end points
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

# Single Via1, Metal2 m2x beyond it at the sides (0.005 on a pin stripe)
proc itrim::via1 {x y {m2x 0.05}} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set h [expr {0.1 + $m2x}]
    rect metal2 [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 array of nx by ny cuts, 0.4 mA a cut (SG13G2 Process Specification, section 2.15)
# Magic cuts a via area into 0.19 um squares 0.22 um apart, so n cuts need 0.41 n - 0.21 um.
# Both counts above 3 are refused because V1.b1 then asks 0.29 um between cuts.
proc itrim::via1_array {x y nx ny} {
    if {$nx > 3 && $ny > 3} { error "via1_array $nx x $ny: larger than 3 x 3" }
    set hx [expr {(0.41 * $nx - 0.21) / 2.0}]
    set hy [expr {(0.41 * $ny - 0.21) / 2.0}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]
    }
    rect via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Single Via2
# The pads are 0.3 x 0.5 um so that a lone pad meets M2.d and M3.d (0.144 um2).
proc itrim::via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 onto a pin stripe, which is its Metal2
proc itrim::via2_stripe {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Port boxes of a drawn library cell, in its own frame
# Call it before begin, which loads the new cell.
proc itrim::port_boxes {cell ports} {
    addpath cells/$cell
    load $cell -silent
    if {[cellname list self] ne $cell} { error "could not load $cell" }
    # findlabel moves the box, so the cell needs a box first
    select top cell
    set out [dict create]
    foreach p $ports {
        select clear
        if {[catch {findlabel $p}]} { error "$cell has no label $p" }
        dict set out $p [box values]
    }
    return $out
}

# Library cell instance, unflipped
proc itrim::place_cell {subcell inst x y} {
    variable cell
    addpath cells/$subcell
    box [um $x] [um $y] [um $x] [um $y]
    getcell $subcell child 0 0
    identify $inst
    if {[lsearch [cellname list children $cell] $subcell] < 0} { error "could not place $subcell as $inst" }
}

# Device variant instance, as drawn
proc itrim::place {variant inst x y} {
    variable cell
    if {![file exists build/devices/$variant.mag]} { error "no device variant $variant: run make devices" }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $variant child 0 0
    identify $inst
    if {[lsearch [cellname list children $cell] $variant] < 0} { error "could not place $variant as $inst" }
}

# Port shape, label and properties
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

# Direction of a port that begin made
proc itrim::port_class {name class} {
    select top cell
    if {[catch {findlabel $name}]} { error "no label $name" }
    select area label
    port class $class
    select clear
}

# Signal pin stripe on Metal2 track k
proc itrim::pin_stripe {name k y1 y2 class} {
    variable pin_w
    set x [track $k]
    set h [expr {$pin_w / 2.0}]
    pin $name metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 signal $class
    return $x
}

# Centre x of Metal2 track k
proc itrim::track {k} {
    variable site_w
    return [expr {($k + 0.5) * $site_w}]
}

# New cell with rails, VBIAS track and ties
# Every cell carries the VBIAS track so that abutment joins it. A cell built from library
# cells passes ties 0 and relies on their ptap1 ties.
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
    # Clear the cell, as the draw script is the whole layout
    box [um -100] [um -100] [um [expr {$width + 100}]] [um [expr {$site_h + 100}]]
    erase *
    select area
    delete
    pin VEE metal1 0 0 $width $rail_w ground inout
    pin VCC metal1 0 [expr {$site_h - $rail_w}] $width $site_h power inout
    pin VBIAS metal3 0 $vbias_y $width [expr {$vbias_y + $vbias_w}] signal input
    if {!$ties} return
    # Substrate ties under the VEE rail
    set count [expr {int(ceil(($width - 2.0) / $ptap_pitch)) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$count == 1 ? $width / 2.0 : 1.0 + $i * ($width - 2.0) / ($count - 1)}]
        place ptap1_1x1 ptap$i [expr {$x - 0.39}] $ptap_y
    }
}

# Abutment box, LEF properties, save
proc itrim::finish {} {
    variable cell
    variable width
    variable site_h
    box [um 0] [um 0] [um $width] [um $site_h]
    # property reads its values in the current units (um, set by the kit's magicrc)
    property FIXED_BBOX "0 0 $width $site_h"
    property LEFclass CORE
    property LEFsite itrim_site
    property LEFsymmetry "X Y"
    select top cell
    save cells/$cell/$cell.mag
    # Generator line after Magic's first line
    set path cells/$cell/$cell.mag
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] {
        # Magic names the device folder from the project's root. It is rewritten relative to
        # the cell's folder, where Magic looks first.
        if {[regexp {^use (\S+) +(\S+) build/devices$} $line -> dev inst]} {
            set line "use $dev  $inst ../../build/devices"
        }
        # Library cells likewise
        if {[regexp {^use (\S+) +(\S+) \S+$} $line -> sub inst] && [file exists cells/$sub/$sub.mag]} {
            set line "use $sub  $inst ../$sub"
        }
        lappend lines $line
    }
    set lines [linsert $lines 1 "# Generated by cells/$cell/draw.tcl with magic/draw_lib.tcl (make mag); do not edit."]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
}
