#!/usr/bin/env tclsh

proc die {msg} { puts stderr "reset_share: $msg"; exit 1 }

# Reset share study for doc/design_review.rst, R1. itrim_dffr is not drawn yet, so the deck
# is three npn13G2 (CK, CKN and R) on one tail source with 153 ohm collector loads. The fix
# puts R low 4.6 VT below the clock crossing and R high 4.6 VT above the clock high, with VT
# at the corner temperature. Run it from the project root with tt or ss.

# CORNER
set corner [expr {$argc ? [lindex $argv 0] : "tt"}]
switch -- $corner {
    tt { set hbt hbt_typ; set res res_typ; set vcc 3.3;  set temp 25 }
    ss { set hbt hbt_wcs; set res res_wcs; set vcc 2.97; set temp 125 }
    default { die "unknown corner $corner (tt or ss)" }
}
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
set k46 [expr {4.6 * $vt}]

# RUN FOLDER
set dir [file join build study reset_share $corner]
file mkdir $dir
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} { die "cannot read the kit's .spiceinit" }
file copy -force $spiceinit [file join $dir .spiceinit]

# DECK
set vtmv [format %.3f [expr {1000 * $vt}]]
set deck [string map [list @HBT@ $hbt @RES@ $res @VCC@ $vcc @TEMP@ $temp @VTMV@ $vtmv @K46@ $k46] {
* reset_share: R device's share of the clock pair's tail (written by benches/reset_share.tcl)
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@
.temp @TEMP@
.option rshunt=1e12
Vvcc vcc 0 @VCC@
* VBE of an npn13G2 at 1 mA (collector and base at VCC)
Xq0 vcc vcc e0 0 npn13G2 Nx=1
I0 e0 0 1m
* base levels: set in .control once VBE is known; CK, CKN = cm +- vd/2
Vcm cm 0 2
Vd dd 0 0
Eck ck cm dd 0 0.5
Eckn ckn cm dd 0 -0.5
Vr r 0 2
* three emitters on one tail node; 0 V sources measure the collector currents
Rck vcc cck 153
Vmck cck cck1 0
Xck cck1 ck t 0 npn13G2 Nx=1
Rckn vcc cckn 153
Vmckn cckn cckn1 0
Xckn cckn1 ckn t 0 npn13G2 Nx=1
Rr vcc cr 153
Vmr cr cr1 0
Xr cr1 r t 0 npn13G2 Nx=1
* tail source
Vmt t tc 0
Vbias vbias 0 1.5
Xt tc vbias te 0 npn13G2 Nx=1
Xrt te 0 0 rppd w=2.5e-6 l=2.5e-6 b=0
.control
set num_threads=1
op
let vbe = v(vcc) - v(e0)
let l2 = v(vcc) - vbe
let ckhi = l2 - 0.2
let cklo = l2 - 0.5
let cross = l2 - 0.35
let rlo = l2 - 0.3
let rhi = l2
let rlof = cross - @K46@
let rhif = ckhi + @K46@
echo "vt_mv = @VTMV@"
echo "vbe_v = $&vbe"
echo "ck_high_v = $&ckhi"
echo "ck_low_v = $&cklo"
echo "ck_cross_v = $&cross"
echo "r_low_v = $&rlo"
echo "r_high_v = $&rhi"
echo "r_low_fixed_v = $&rlof"
echo "r_high_fixed_v = $&rhif"
* keep the levels as variables: vectors stay in the op plot
set rlo = "$&rlo"
set rhi = "$&rhi"
set rlof = "$&rlof"
set rhif = "$&rhif"
set crossv = "$&cross"
alter vcm dc = $&cross
* 0: symmetry: R at the crossing level, equal to both clock inputs there, takes a third
alter vr dc = $crossv
dc vd -0.3 0.3 0.01
let sh = 100 * i(vmr) / i(vmt)
let a = sh[30]
echo "r_share_equal_pct = $&a"
@CASES@
quit
.endc
.end
}]
# SWEEP CASES
# The released reset is read at the crossing (point 30) and at its worst. The active reset is
# read with the clock high (point 60) and low (point 0).
proc released {var name} {
    return [string map [list @V@ $var @N@ $name] {alter vr dc = $@V@
dc vd -0.3 0.3 0.01
let sh = 100 * i(vmr) / i(vmt)
let a = sh[30]
let b = vecmax(sh)
echo "@N@_pct = $&a"
echo "@N@_max_pct = $&b"
}]
}
proc active {var name} {
    return [string map [list @V@ $var @N@ $name] {alter vr dc = $@V@
dc vd -0.3 0.3 0.01
let sh = 100 * (i(vmck) + i(vmckn)) / i(vmt)
let a = sh[60]
let b = sh[0]
echo "@N@_ckhigh_pct = $&a"
echo "@N@_cklow_pct = $&b"
}]
}
set cases "* 1: released reset at the case's levels\n[released rlo r_share_released]"
append cases {let c = v(dd)[30]
let d = 1000 * i(vmt)[30]
echo "vd_at_crossing_v = $&c"
echo "tail_ma = $&d"
}
append cases "* 2: active reset at the case's levels\n[active rhi ck_share_active]"
append cases "* 3: released reset with the fix\n[released rlof r_share_released_fixed]"
append cases "* 4: active reset with the fix\n[active rhif ck_share_active_fixed]"
append cases {let c = 100 * i(vmck)[60] / i(vmt)[60]
echo "ck_device_share_active_fixed_pct = $&c"}
set deck [string map [list @CASES@ $cases] $deck]
set f [open [file join $dir reset_share.cir] w]; puts -nonewline $f [string trimleft $deck]; close $f

# RUN
set ::env(PDK) ihp-sg13g2
set here [pwd]
cd $dir
set rc [catch {exec ngspice -b reset_share.cir > ngspice.log 2>@1} err]
cd $here
set log [file join $dir ngspice.log]
if {$rc} { die "ngspice failed: [string range $err 0 400] (see $log)" }
set f [open $log]; set text [read $f]; close $f
if {[regexp -line {^.*(Error|error:|aborted|Timestep too small|no convergence).*$} $text m]} { die "ngspice: $m" }

# FIGURES
set names {vt_mv vbe_v ck_high_v ck_low_v ck_cross_v r_low_v r_high_v r_low_fixed_v r_high_fixed_v
    r_share_equal_pct vd_at_crossing_v tail_ma r_share_released_pct r_share_released_max_pct
    ck_share_active_ckhigh_pct ck_share_active_cklow_pct
    r_share_released_fixed_pct r_share_released_fixed_max_pct
    ck_share_active_fixed_ckhigh_pct ck_share_active_fixed_cklow_pct ck_device_share_active_fixed_pct}
set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
puts "corner = $corner"
foreach n $names {
    if {![regexp -line "^$n = ($num)\\s*$" $text -> v]} { die "no figure $n (see $log)" }
    set val($n) $v
    puts [format "%s = %.4g" $n $v]
}
if {abs($val(vd_at_crossing_v)) > 1e-6} { die "sweep point 30 is not the crossing: $val(vd_at_crossing_v) V" }
puts [format "r_swing_fixed_v = %.4g" [expr {$val(r_high_fixed_v) - $val(r_low_fixed_v)}]]
puts [format "r_above_cross_mv = %.4g" [expr {1000 * ($val(r_low_v) - $val(ck_cross_v))}]]
# Exponential law alone, R 50 mV above both clock inputs
set x [expr {exp(0.05 / $vt)}]
puts [format "r_share_released_ideal_pct = %.4g" [expr {100 * $x / ($x + 2)}]]
