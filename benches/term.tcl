#!/usr/bin/env tclsh

set bench term
source [file join [file dirname [info script]] lib.tcl]
bench_env

# SETTINGS
set current_ma 6 ;# stated current a side, S on 50 ohm
set current_a [expr {$current_ma * 1e-3}]
set temp_tol 1e-3 ;# C, simulator temperature against the corner
set vdd_tol 1e-6 ;# V

if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
    die "SIGNOFF_TEMP is not set or not a number"
}
set temp $::env(SIGNOFF_TEMP)

# NETLIST
set subckts [read_netlist itrim_term]

# STEERED STATES
# An ideal DC sink draws the stated current from one side and nothing from the other.
# VBIAS only passes through the cell, so a 0 V source to VEE gives it a DC path.
proc steered {side} {
    set p_a [expr {$side eq "p" ? $::current_a : 0}]
    set n_a [expr {$side eq "n" ? $::current_a : 0}]
    set d "* itrim_term with $::current_ma mA steered into [string toupper $side] (written by benches/term.tcl)\n"
    append d ".include $::header\n.include $::netlist\n[options]"
    append d "Vvcc vcc 0 $::vdd\nVvee vee 0 0\nVvbias vbias vee 0\n"
    append d "Ip p vee $p_a\nIn n vee $n_a\n"
    append d [instance xdut itrim_term {P p N n VBIAS vbias VCC vcc VEE vee}]
    append d [temperature_probe]
    append d [control] "op\n"
    set prints {v(probe) v(vcc) v(p) v(n) i(vvcc)}
    foreach p $prints { append d "print $p\n" }
    append d "quit\n.endc\n.end\n"

    set out [spice term_$side.cir $d]
    set v {}
    foreach p $prints { dict set v $p [value $out $p] }
    if {abs([dict get $v v(probe)] - $::temp) > $::temp_tol} {
        die "term_$side.cir ran at [dict get $v v(probe)] C, not $::temp C"
    }
    if {abs([dict get $v v(vcc)] - $::vdd) > $::vdd_tol} {
        die "term_$side.cir ran at VCC [dict get $v v(vcc)] V, not $::vdd V"
    }
    return $v
}

set on_p [steered p]
set on_n [steered n]

# FIGURES
set p_ohm [expr {($vdd - [dict get $on_p v(p)]) / $current_a}]
set n_ohm [expr {($vdd - [dict get $on_n v(n)]) / $current_a}]
foreach side {p n} {
    if {[set ${side}_ohm] <= 0} {
        die "[string toupper $side] does not drop below VCC with $current_ma mA drawn from it"
    }
}
set mismatch_pct [expr {abs($p_ohm - $n_ohm) / (($p_ohm + $n_ohm) / 2) * 100}]

# swing_mv is the single-ended swing S, half of the differential peak-to-peak. Each state
# gives |P - N| with all of the current in one side, and the lower one is reported.
set swing_p [expr {abs([dict get $on_p v(p)] - [dict get $on_p v(n)]) * 1e3}]
set swing_n [expr {abs([dict get $on_n v(p)] - [dict get $on_n v(n)]) * 1e3}]
set swing_mv [expr {min($swing_p, $swing_n)}]

# Supply current, the state further from the stated current
set vcc_p [expr {-[dict get $on_p i(vvcc)] * 1e3}]
set vcc_n [expr {-[dict get $on_n i(vvcc)] * 1e3}]
set vcc_ma [expr {abs($vcc_n - $current_ma) > abs($vcc_p - $current_ma) ? $vcc_n : $vcc_p}]

foreach side {p n} {
    set v [set on_$side]
    puts [format "# %s steered: P %.6f V, N %.6f V, swing %.3f mV, VCC %.6f mA" [string toupper $side] \
              [dict get $v v(p)] [dict get $v v(n)] [set swing_$side] [set vcc_$side]]
}
puts [format "p_ohm = %.4f" $p_ohm]
puts [format "n_ohm = %.4f" $n_ohm]
puts [format "mismatch_pct = %.4f" $mismatch_pct]
puts [format "current_ma = %.4f" $current_ma]
puts [format "swing_mv = %.3f" $swing_mv]
puts [format "vcc_ma = %.5f" $vcc_ma]
