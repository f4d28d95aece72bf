#!/usr/bin/env tclsh
# speed CELL: clock-to-Q, swing, tail and supply current of itrim_dff or itrim_latch with a
# fanout-of-four load. A signoff [[bench]] command (bench `dff`: `tclsh benches/speed.tcl
# itrim_dff`, cell itrim_dff and itrim_latch; bench `latch`: `... itrim_latch`, cell
# itrim_latch); see benches/lib.tcl for what signoff gives it.
#
# The cell under test, xdut, has its own supply source (vvccd). Its load, four of each:
#   Q QN    drive the data pair (D DN) of an itrim_latch clocked twisted (CK = CKN of the
#           bench, as the master of a following flip-flop), xld1 to xld4
#   QE QEN  drive the clock pair (CK CKN) of an itrim_latch with D DN held at L1, xlc1 to xlc4
# The sources, all trapezoids of one 20 to 80 % edge, edge_ps (benches/lib.tcl, trapezoid):
#   CK CKN  period_ps, L2 levels: high at the cell's own QE QEN high at this corner (a first
#           run, lib.tcl dc_levels), low 300 mV below it
#   D DN    L1 (vdd and vdd - 300 mV), changing once a clock period, in the middle of clock
#           low, so that the output changes at every rising clock edge, rising and falling
#           in turn
# For itrim_latch a second copy, xdutd (its own load of four and four), has its clock held
# high (transparent) and the same D DN: its D-to-Q.
# After settle_periods, count_periods are measured (itrim/speed.py):
#   clk_q_ps     from each upward crossing of CK - CKN to the next crossing of Q - QN and of
#                QE - QEN: the worst of Q rising, Q falling, QE rising, QE falling; each
#                also printed (clk_q_rise_ps, clk_q_fall_ps, clk_qe_rise_ps, clk_qe_fall_ps)
#   d_q_ps       (itrim_latch) the same from each crossing of D - DN, on xdutd
#   swing_mv     v(q) sampled a tenth of a period before each upward crossing of CK - CKN
#                (settled: Q changes once a period, after that crossing): the least high
#                sample less the greatest low sample
#   tail_ma      the mean collector current of each tail source (npn13G2 with its base on
#                VBIAS) of xdut; the greatest of them
#   supply_ma    the mean current of xdut's supply source
#   qe_edge_ps   the 20 to 80 % time of QE - QEN rising at the load (a comment line: how the
#                cell's own edge compares with edge_ps)

set bench "speed [lindex $argv 0]"
source [file join [file dirname [info script]] lib.tcl]
if {$argc != 1 || [lindex $argv 0] ni {itrim_dff itrim_latch}} { die "usage: speed.tcl itrim_dff|itrim_latch" }
set cell [lindex $argv 0]
bench_env

# The edge of every source: about the edge that itrim_dff's QE QEN make into the clock pairs
# of four latches (qe_edge_ps: 13.1 ps at tt, 16.9 ps at ss; doc/speed.md).
set edge_ps 14
set period_ps 200
set settle_periods 4
set count_periods 8
set max_step_ps 0.5

set subckts [read_netlist]
if {![dict exists $subckts itrim_latch]} { die "the netlist has no itrim_latch, the load" }
set dc [dc_levels $cell]
set ckhi [format %.4f [dict get $dc l2_high]]
set cklo [format %.4f [expr {$ckhi - $swing}]]
set l1hi $vdd
set l1lo [expr {$vdd - $swing}]
puts "# clock levels $cklo to $ckhi V, edge $edge_ps ps, period $period_ps ps"

set d "* clock-to-Q of $cell, fanout-of-four load (written by benches/speed.tcl)\n"
append d ".include $header\n.include $netlist\n[options]"
append d "Vvcc vcc 0 $vdd\nVvccd vccd 0 $vdd\nVvee vee 0 0\nVvbias vbias vee $vbias\n"
append d "Vlh lh vee $l1hi\nVll ll vee $l1lo\nVckh ckh vee $ckhi\nVckl ckl vee $cklo\n"
append d [trapezoid ck ck ckn $cklo $ckhi $edge_ps $period_ps]
# D: a period of two clock periods, changing in the middle of clock low.
append d [trapezoid d d dn $l1lo $l1hi $edge_ps [expr {2 * $period_ps}] [expr {0.75 * $period_ps}]]
set common {VBIAS vbias VCC vcc VEE vee}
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
append d [instance xdut $cell [dict merge $common {VCC vccd D d DN dn CK ck CKN ckn Q q QN qn QE qe QEN qen}]]
append d [loads "" q qn qe qen]
set vecs {v(ck) v(ckn) v(d) v(dn) v(q) v(qn) v(qe) v(qen) i(vvccd)}
if {$cell eq "itrim_latch"} {
    append d [instance xdutd $cell [dict merge $common {D d DN dn CK ckh CKN ckl Q q2 QN qn2 QE qe2 QEN qen2}]]
    append d [loads 2 q2 qn2 qe2 qen2]
    lappend vecs v(q2) v(qn2) v(qe2) v(qen2)
}
set tails [tail_vectors xdut $cell]
lappend vecs {*}$tails
# The run ends half an edge after the measured window, on none of the sources' corners
# (benches/toggle.tcl says why).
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
puts [speed level $data {*}$win --ref v(ck) v(ckn) --sense rise --before [expr {0.1 * $period_ps * 1e-12}] \
          --vec v(q) --scale 1000 --name swing_mv]
puts [speed mean $data {*}$win --vec {*}$tails --scale 1000 --name tail_ma]
puts [speed mean $data {*}$win --vec i(vvccd) --scale -1000 --name supply_ma]
puts "# qe_edge_ps [value $log qe_edge_ps] (QE - QEN rising, 20 to 80 % of 2 S, fanout-of-four load)"
