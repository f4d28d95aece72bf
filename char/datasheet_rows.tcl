#!/usr/bin/env tclsh

proc die {msg} { puts stderr "datasheet_rows: $msg"; exit 1 }

# FIGURES EACH BENCH PRINTS
# tests/test_speed_bench.py holds these lists against the benches' own output.
set printed {
    dff    {clk_q_ps swing_mv tail_ma supply_ma power_mw}
    latch  {clk_q_ps d_q_ps swing_mv tail_ma supply_ma power_mw}
    toggle {fmax_ghz slow_edge_ps}
    bias   {tail_ma vbias_v tail_nx2_ratio tail_nx4_ratio tail_load_pct ibase_ua vbias_load_mv
            tail_min_ma tail_max_ma tail_supply_pct tail_temp_pct tail_spread_pct swing_mv
            swing_min_mv swing_max_mv swing_spread_pct vbias_drop_mv tail_far_pct supply_ma
            power_mw}
    term   {p_ohm n_ohm mismatch_pct current_ma swing_mv vcc_ma}
    meta   {setup_ps hold_ps tau_ps tau_growth_ps tau_ratio}
}
# A ratio has no unit, so its value is a bare number.
set units {ps ps mv mV ma mA mw mW ghz GHz um2 um2 v V ua uA ohm ohm pct % ratio {}}
set columns {figure {signoff figure} corner value tolerance run}
set max_tolerance 50.0 ;# percent, so that half a value always fails
# Figures that may be negative, such as a hold time. Their tolerance may also be an amount in
# their unit, under half the value's size.
set signed {hold_ps}

proc slurp {path} {
    if {[catch {open $path} f]} { die "cannot read $path" }
    set text [read $f]; close $f
    return $text
}

# Names of the [[TABLE]] entries of a TOML file
proc entries {path table} {
    set names {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} { set inside [expr {$line eq "\[\[$table\]\]"}]; continue }
        if {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} { lappend names $name }
    }
    return $names
}

# One row of a Markdown table as a list of trimmed cells
proc table_row {line} {
    set line [string trim $line]
    if {![string match |*| $line]} { return "" }
    set out {}
    foreach c [split [string range $line 1 end-1] |] { lappend out [string trim $c] }
    return $out
}

# DATASHEET TABLE
proc read_datasheet {path} {
    set rows {}
    set found 0
    set lines [split [slurp $path] \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[table_row [lindex $lines $i]] ne $::columns} continue
        if {$found} { die "$path: two tables with the datasheet columns" }
        set found 1
        if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [string trim [lindex $lines [incr i]]]]} {
            die "$path: the datasheet table has no separator line"
        }
        while {[incr i] < [llength $lines] && [string match |* [string trim [lindex $lines $i]]]} {
            set row [table_row [lindex $lines $i]]
            if {[llength $row] != [llength $::columns]} {
                die "$path:[expr {$i + 1}]: [llength $row] columns, not [llength $::columns]"
            }
            lappend rows [list [expr {$i + 1}] {*}$row]
        }
    }
    if {!$found} { die "$path: no table with the columns [join $::columns {, }]" }
    if {![llength $rows]} { die "$path: the datasheet table is empty" }
    return $rows
}

# SPEC ROWS
proc spec_rows {path cell benches corners} {
    set short [regsub {^itrim_} $cell {}]
    set out {}
    foreach row [read_datasheet $path] {
        lassign $row line about figure corner value tolerance run
        set where "$path:$line"
        set figure [string trim $figure `]
        if {![regexp {^([a-z0-9_]+)\.([a-z0-9_]+)_([a-z0-9]+)$} $figure -> source name suffix]} {
            die "$where: figure '$figure' is not BENCH.NAME_UNIT"
        }
        if {$source eq $cell} {
            if {"${name}_$suffix" ne "area_um2"} { die "$where: $cell.${name}_$suffix is not a cell figure" }
        } elseif {$source ni $benches || ![dict exists $::printed $source]
                  || "${name}_$suffix" ni [dict get $::printed $source]} {
            die "$where: no bench prints $figure"
        }
        if {![dict exists $::units $suffix]} { die "$where: unknown unit suffix _$suffix" }
        set unit [dict get $::units $suffix]
        if {$corner ni $corners} { die "$where: corner '$corner' is not one of [join $corners {, }]" }
        if {$unit eq ""} {
            if {![regexp {^(\S+)$} $value -> number] || ![plain $number] || $number <= 0} {
                die "$where: value '$value' is not a positive bare number, as a ratio is"
            }
        } elseif {"${name}_$suffix" in $::signed} {
            if {![regexp {^(-?)(\S+) (\S+)$} $value -> sign number given] || ![plain $number] || $number == 0} {
                die "$where: value '$value' is not a nonzero number and a unit"
            }
            set number [expr {$sign eq "-" ? -$number : $number}]
            if {$given ne $unit} { die "$where: value '$value' is not in $unit" }
        } else {
            if {![regexp {^(\S+) (\S+)$} $value -> number given] || ![plain $number] || $number <= 0} {
                die "$where: value '$value' is not a positive number and a unit"
            }
            if {$given ne $unit} { die "$where: value '$value' is not in $unit" }
        }
        if {[regexp {^(\S+) %$} $tolerance -> percent] && [plain $percent]
            && $percent > 0 && $percent < $::max_tolerance} {
            set margin [expr {abs($number) * $percent / 100.0}]
            set shown_tolerance "$percent %"
        } elseif {"${name}_$suffix" in $::signed && [regexp {^(\S+) (\S+)$} $tolerance -> margin given] && $given eq $unit
                  && [plain $margin] && $margin > 0 && $margin < abs($number) * $::max_tolerance / 100.0} {
            set shown_tolerance "$margin $unit"
        } else {
            die "$where: tolerance '$tolerance' is not a percentage above 0 and under $::max_tolerance, nor an amount in $unit under that share of the value"
        }
        if {$run eq "" || $about eq ""} { die "$where: a figure needs its description and its run" }
        set rowname "${short}_${name}_$corner"
        if {[dict exists $out $rowname]} { die "$where: row $rowname is given twice" }
        dict set out $rowname [list $figure $unit [expr {$number - $margin}] [expr {$number + $margin}] \
            $corner $about $number $shown_tolerance]
    }
    return $out
}

# A decimal number without sign, so that NaN, Inf and hex never pass
proc plain {text} { regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text }

proc toml_string {s} { return "\"[string map {\\ \\\\ \" \\\"} $s]\"" }

# COMMAND LINE
if {[lindex $argv 0] eq "--figures"} {
    if {[llength $argv] != 2 || ![dict exists $printed [lindex $argv 1]]} { die "--figures takes one bench of: [dict keys $printed]" }
    puts [join [dict get $printed [lindex $argv 1]] \n]
    exit 0
}
if {[llength $argv] < 2} { die "usage: datasheet_rows.tcl OUT.toml DATASHEET.md ... | --figures BENCH" }
set out [lindex $argv 0]
set sheets [lrange $argv 1 end]
# Benches and corners from the configuration, read from the project root
set benches [entries signoff/itrim.toml bench]
set corners [entries signoff/itrim.limits.toml corner]
if {![llength $benches] || ![llength $corners]} { die "signoff/itrim.toml lists no bench or no corner" }

set text "# Generated by char/datasheet_rows.tcl (make datasheet-rows) from [join $sheets {, }]; do not edit.\n"
foreach sheet $sheets {
    set cell [file rootname [file tail $sheet]]
    foreach {rowname spec} [spec_rows $sheet $cell $benches $corners] {
        lassign $spec figure unit lo hi corner about number tolerance
        append text "\n\[\[spec\]\]\n"
        append text "name = [toml_string $rowname]\n"
        append text "figure = [toml_string $figure]\n"
        append text "min = [format %.9g $lo]\n"
        append text "max = [format %.9g $hi]\n"
        if {$unit ne ""} { append text "unit = [toml_string $unit]\n" }
        append text "corners = \[[toml_string $corner]\]\n"
        append text "reason = [toml_string "datasheet figure of $cell at $corner"]\n"
        set shown [expr {$unit eq "" ? $number : "$number $unit"}]
        append text "about = [toml_string "$about: $shown +- $tolerance"]\n"
    }
}

file mkdir [file dirname $out]
set f [open $out.tmp w]
puts -nonewline $f $text
close $f
file rename -force $out.tmp $out
