#!/usr/bin/env tclsh

set bench toggle
source [file join [file dirname [info script]] lib.tcl]
bench_env

# SEARCH SETTINGS
set freqs_ghz {1 2 5 10 20 30 40 50 60 70 80 90 100}
set bisect_steps 4
set edge_ps 3 ;# 20 to 80 %, 0.3 of the 10 ps period at 100 GHz
set slow_edges_ps {3 10 20 50 100 200 300}
set settle_periods 8
set count_periods 16
set swing_fraction 0.5 ;# share of the DC swing that Q and QN must each reach

# CLOCK LEVELS
# The clock high is the L2 high of the DFF's own QE QEN at this corner.
set subckts [read_netlist]
set cell itrim_dff
set dc [dc_levels $cell]
set ckhi [format %.4f [dict get $dc l2_high]]
set cklo [format %.4f [expr {$ckhi - $swing}]]
set dcswing [dict get $dc q_swing]
puts "# clock levels $cklo to $ckhi V; DC swing of Q [format %.1f [expr {1000 * $dcswing}]] mV"

# ONE DIVIDER RUN
# Returns 1 when the DFF divides by two at F_GHZ with a 20 to 80 % edge of EDGE.
proc run {f_ghz edge} {
    global cell ckhi cklo vdd swing settle_periods count_periods dcswing swing_fraction header netlist
    set period_ps [expr {1000.0 / $f_ghz}]
    set name [format "toggle_%g_%g" $f_ghz $edge]
    # Inverted feedback, with a second DFF on QE QEN as the clock load
    set dut  {D qn DN q CK ck CKN ckn Q q QN qn QE qe QEN qen VBIAS vbias VCC vcc VEE vee}
    set load {D lh DN ll CK qe CKN qen Q lq QN lqn QE lqe QEN lqen VBIAS vbias VCC vcc VEE vee}
    set d "* divide-by-two of $cell at $f_ghz GHz, edge $edge ps (written by benches/toggle.tcl)\n"
    append d ".include $header\n.include $netlist\n[options]"
    append d "Vvcc vcc 0 $vdd\nVvee vee 0 0\n[bias_cell]"
    append d "Vlh lh vee $vdd\nVll ll vee [expr {$vdd - $swing}]\n"
    append d [trapezoid ck ck ckn $cklo $ckhi $edge $period_ps]
    append d [instance xdut $cell $dut][instance xload $cell $load]
    set periods [expr {$settle_periods + $count_periods}]
    # Stop half an edge after the counted window. A stop time on a corner of the clock
    # made ngspice fail with "Timestep too small" (doc/design_review.rst, S4).
    set tstop [expr {$periods * $period_ps + $edge / 0.6 / 2}]
    append d [control]
    set tmax [expr {$period_ps / 100.0}]
    append d "tran [format %.4g [expr {$tmax / 4.0}]]p [format %.6g $tstop]p 0 [format %.4g $tmax]p\n"
    append d "wrdata $name.txt v(ck) v(ckn) v(q) v(qn)\nquit\n.endc\n.end\n"
    spice $name.cir $d
    set out [speed divides [file join $::dir $name.txt] --from [expr {$settle_periods * $period_ps * 1e-12}] \
                 --period [expr {$period_ps * 1e-12}] --periods $count_periods --clock v(ck) v(ckn) \
                 --out v(q) v(qn) --single v(q) v(qn) --dc-swing $dcswing --fraction $swing_fraction]
    set ok [value $out divides]
    puts [format "# %g GHz, edge %g ps: %s (%d output periods for %d clock periods, swing %.1f mV)" \
              $f_ghz $edge [expr {$ok ? "divides" : "does not divide"}] [value $out output_periods] \
              [value $out clock_periods] [value $out swing_mv]]
    return $ok
}

# FREQUENCY SEARCH
# Rising frequencies until the first failure, then bisection. fmax_ghz is the highest
# frequency at and below which every tried one divides, so a miscount at a low rate pulls it
# down.
set tried {}
set last ""
set first_fail ""
foreach f $freqs_ghz {
    set ok [run $f $edge_ps]
    lappend tried $f:$ok
    if {!$ok} { set first_fail $f; break }
    set last $f
}
if {$first_fail ne "" && $last ne ""} {
    set lo $last; set hi $first_fail
    for {set i 0} {$i < $bisect_steps} {incr i} {
        set mid [format %.6g [expr {($lo + $hi) / 2.0}]]
        set ok [run $mid $edge_ps]
        lappend tried $mid:$ok
        if {$ok} { set lo $mid } else { set hi $mid }
    }
}
if {$first_fail eq ""} { puts "# every frequency of the list divides: fmax_ghz is the list's highest" }
set fmax [speed highest --name fmax_ghz {*}$tried]

# SLOWEST EDGE AT 1 GHZ
# The first edge at 1 GHz was already run by the frequency search.
set f0 [lindex $freqs_ghz 0]
set etried {}
foreach e $slow_edges_ps {
    if {$e == $edge_ps && [lindex $tried 0] eq "$f0:1"} {
        set ok 1
    } else {
        set ok [run $f0 $e]
    }
    lappend etried $e:$ok
    if {!$ok} break
}
if {$ok} { puts "# every edge of the list divides at $f0 GHz: slow_edge_ps is the list's slowest" }
set slow [speed highest --name slow_edge_ps {*}$etried]

puts $fmax
puts $slow
