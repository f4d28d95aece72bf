#!/usr/bin/env tclsh

set bench "speed [lindex $argv 0]"
source [file join [file dirname [info script]] lib.tcl]
if {$argc != 1 || [lindex $argv 0] ni {itrim_dff itrim_latch}} { die "usage: speed.tcl itrim_dff|itrim_latch" }
set cell [lindex $argv 0]
bench_env

# SETTINGS
# Every source uses about the edge that QE QEN of itrim_dff make into four clock pairs
# (qe_edge_ps in "Speed of itrim_latch and itrim_dff", section 2).
set edge_ps 14
set period_ps 200
set settle_periods 4
set count_periods 8
set max_step_ps 0.5

# LEVELS
set subckts [read_netlist itrim_latch]
set dc [dc_levels $cell]
set ckhi [format %.4f [dict get $dc l2_high]]
set cklo [format %.4f [expr {$ckhi - $swing}]]
set l1hi $vdd
set l1lo [expr {$vdd - $swing}]
puts "# clock levels $cklo to $ckhi V, edge $edge_ps ps, period $period_ps ps"

# DECK
set d "* clock-to-Q of $cell, fanout-of-four load (written by benches/speed.tcl)\n"
append d ".include $header\n.include $netlist\n[options]"
append d "Vvcc vcc 0 $vdd\nVvccd vccd 0 $vdd\nVvee vee 0 0\n[bias_cell]"
append d "Vlh lh vee $l1hi\nVll ll vee $l1lo\nVckh ckh vee $ckhi\nVckl ckl vee $cklo\n"
append d [trapezoid ck ck ckn $cklo $ckhi $edge_ps $period_ps]
# D changes in the middle of clock low, so Q toggles at every rising clock edge
append d [trapezoid d d dn $l1lo $l1hi $edge_ps [expr {2 * $period_ps}] [expr {0.75 * $period_ps}]]
set common {VBIAS vbias VCC vcc VEE vee}
# Fanout of four on each pair. Q QN drive the data pairs of four latches clocked twisted, as
# the master of a following flip-flop would be, and QE QEN drive the clock pairs of four more.
proc loads {suffix q qn qe qen} {
    global common cell
    set t ""
    for {set i 1} {$i <= 4} {incr i} {
        append t [instance xld$i$suffix itrim_latch [dict merge $common \
            [list D $q DN $qn CK ckn CKN ck Q ld${i}q$suffix QN ld${i}qn$suffix QE ld${i}qe$suffix QEN ld${i}qen$suffix]]]
        append t [instance xlc$i$suffix itrim_latch [dict merge $common \
            [list D lh DN ll CK $qe CKN $qen Q lc${i}q$suffix QN lc${i}qn$suffix QE lc${i}qe$suffix QEN lc${i}qen$suffix]]]
    }
    return $t
}
# xdut has its own supply source, vvccd
append d [instance xdut $cell [dict merge $common {VCC vccd D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen}]]
append d [loads "" q qn qe qen]
set vecs {v(ck) v(ckn) v(d) v(dn) v(q) v(qn) v(qe) v(qen) v(vbias) i(vvccd)}
if {$cell eq "itrim_latch"} {
    # Transparent copy for D-to-Q
    append d [instance xdutd $cell [dict merge $common {D d DN dn CK ckh CKN ckl Q q2 QN qn2 QE qe2 QEN qen2}]]
    append d [loads 2 q2 qn2 qe2 qen2]
    lappend vecs v(q2) v(qn2) v(qe2) v(qen2)
}
set tails [tail_vectors xdut $cell]
lappend vecs {*}$tails
# Stop half an edge late, off the source corners (doc/design_review.rst, S4)
set tstop [expr {($settle_periods + $count_periods) * $period_ps + $edge_ps / 0.6 / 2}]
append d [control]
append d "save all [join $tails { }]\n"
append d "tran [expr {$max_step_ps / 4.0}]p ${tstop}p 0 ${max_step_ps}p\n"
append d "wrdata $cell.speed.txt [join $vecs { }]\n"
append d "let qed = v(qe) - v(qen)\n"
append d "meas tran qe20 when qed=[expr {-0.6 * $swing}] rise=[expr {$settle_periods / 2 + 1}]\n"
append d "meas tran qe80 when qed=[expr {0.6 * $swing}] rise=[expr {$settle_periods / 2 + 1}]\n"
append d "let qe_edge = (qe80 - qe20) * 1e12\necho \"qe_edge_ps = \$&qe_edge\"\n"
append d "quit\n.endc\n.end\n"
set log [spice ${cell}_speed.cir $d]

# FIGURES
set data [file join $dir $cell.speed.txt]
set t0 [expr {$settle_periods * $period_ps * 1e-12}]
set t1 [expr {($settle_periods + $count_periods) * $period_ps * 1e-12}]
set win [list --from $t0 --to $t1]
puts [speed delay $data {*}$win --ref v(ck) v(ckn) --sense rise --out q v(q) v(qn) \
          --out qe v(qe) v(qen) --prefix clk_ --worst clk_q]
if {$cell eq "itrim_latch"} {
    puts [speed delay $data {*}$win --ref v(d) v(dn) --sense both --out q v(q2) v(qn2) \
              --out qe v(qe2) v(qen2) --prefix d_ --worst d_q]
}
# Swing is sampled a tenth of a period before each rising clock crossing, where Q has settled.
puts [speed level $data {*}$win --ref v(ck) v(ckn) --sense rise --before [expr {0.1 * $period_ps * 1e-12}] \
          --vec v(q) --scale 1000 --name swing_mv]
puts [speed mean $data {*}$win --vec {*}$tails --scale 1000 --name tail_ma]
set bias [speed mean $data {*}$win --vec v(vbias) --name vbias_v]
puts "# VBIAS [value $bias vbias_v] V from itrim_bias, mean over the counted periods"
set supply [speed mean $data {*}$win --vec i(vvccd) --scale -1000 --name supply_ma]
puts $supply
puts "power_mw = [format %.4f [expr {[value $supply supply_ma] * $vdd}]]"
puts "# qe_edge_ps [value $log qe_edge_ps] (QE - QEN rising, 20 to 80 % of 2 S, fanout-of-four load)"
