source magic/draw_lib.tcl
namespace import itrim::*

set W 57.6
begin itrim_bias $W
port_class VBIAS output
set yL $itrim::band1_y
set yU $itrim::band2_y

# npn13G2 terminals from the device origin (devices/README.md)
set cb 1.01   ;# collector bar bottom, Metal1 x +-0.925, top 1.25 (1.46 for Nx = 8)
set by -1.14  ;# base bar centre, Metal1 x +-0.975
set eb -0.785 ;# emitter pad bottom, Metal2 x +-0.925
set et 0.77   ;# emitter pad top
set ybL [expr {$yL + $by}]; set ybU [expr {$yU + $by}]
set ycL [expr {$yL + $cb}]; set ycU [expr {$yU + $cb}]
set ebL [expr {$yL + $eb}]; set ebU [expr {$yU + $eb}]
set etL [expr {$yL + $et}]; set etU [expr {$yU + $et}]
set vcc_in [expr {$itrim::site_h - $itrim::rail_w + 0.14}]

# DEVICES
# Lower band: the reference pair and the comparator's tail. Q2 (Nx = 8) is 18.75 um from
# QT so that their rings coincide, as at the 5.8 um pitch of Nx = 1.
set xq1 3.6; set xq2 9.4; set xqt 28.15; set xqp 36.0
place npn13G2_nx1 XQ1 $xq1 $yL
place npn13G2_nx8 XQ2 $xq2 $yL
place npn13G2_nx1 XQT $xqt $yL
place npn13G2_nx1 XQP $xqp $yL
# Upper band: cascodes over Q1 and Q2, the cascode bias, comparator and beta helper
set xqc1 3.6; set xqc2 9.4; set xqd 15.2; set xqa 21.0; set xqb 26.8; set xqh 32.6; set xqhc 38.4
foreach {name x} [list XQC1 $xqc1 XQC2 $xqc2 XQD $xqd XQA $xqa XQB $xqb XQH $xqh XQHC $xqhc] {
    place npn13G2_nx1 $name $x $yU
}

# Resistor bank, one column each, bodies at these x. A resistor on VEE has its lower end
# in the VEE rail (origin y 1.78), one on VCC its upper end in the VCC rail (top end at
# 24.0). An rppd origin is the lower-left corner of its body, and its end contacts lie 0.13
# to 0.43 um beyond the body (rsil 0.07 to 0.33 um).
set c1 42.8; set c2 44.6; set c3 46.0; set c4 47.4; set c5 48.8; set c6 50.2; set c7 51.8; set c8 53.6
set yvee 1.78
proc ytop {l} { return [expr {24.0 - $l - 0.28}] }
place rppd_w1_l3p95   XR1  $c1 $yvee
place rppd_w0p5_l5p5  XRA  $c1 [ytop 5.5]
# RT's lower end reaches the VEE rail from above, so that its upper end meets the st run.
set yrt 3.32
place rppd_w0p5_l6p5  XRT  $c2 $yrt
place rppd_w0p5_l5p5  XRB  $c2 [ytop 5.5]
place rppd_w0p5_l10   XRD2 $c3 $yvee
set yrd1 11.02
place rppd_w0p5_l10   XRD1 $c4 $yrd1
# RP, the VBIAS pull-down's emitter resistor, stands beside QP.
set xrp 40.0
place rppd_w0p5_l5p5  XRP  $xrp $yvee
place rppd_w0p5_l10   XRK1 $c5 [ytop 10]
set yrk2 10.6
place rppd_w0p5_l10   XRK2 $c6 $yrk2
set yr2 9.5
place rsil_w1_l10p35  XR2A $c7 $yr2
place rsil_w1_l10p35  XR2B $c8 $yr2
set xr2p 50.5; set yr2p 4.0
place rppd_w6_l0p5    XR2P $xr2p $yr2p

# Head centres
proc head_lo {y0} { return [expr {$y0 - 0.28}] }
proc head_hi {y0 l} { return [expr {$y0 + $l + 0.28}] }
proc sil_lo {y0} { return [expr {$y0 - 0.2}] }
proc sil_hi {y0 l} { return [expr {$y0 + $l + 0.2}] }

# ROUTING RUNS
# Metal1 runs between the bands for the lower band's emitters, Metal2 runs above the upper
# band for its collectors and bases. A run that ends further right lies higher, so that no
# drop to a resistor crosses another run.
set yx 8.5; set ye2 9.3; set yst 10.1
set ya 19.2; set yb 19.9; set yn1 21.3; set yk 22.0
set wrun 0.3; set wtrk 0.4

# VBIAS
# Reference pair and comparator tail bases down to the Metal3 track
foreach x [list $xq1 $xq2 $xqt $xqp] {
    set xv [expr {$x - 1.4}]
    seg metal1 0.24 [expr {$xv - 0.15}] $ybL [expr {$x - 0.9}] $ybL
    via1 $xv $ybL
    via2 $xv $ybL
}
# Beta helper emitter, two Via2 cuts for its current of up to 0.5 mA
set xhv $xqh
rect metal2 [expr {$xhv - 0.3}] 4.15 [expr {$xhv + 0.3}] $ebU
via2 $xhv 4.4
via2 $xhv 5.0
# VBIAS pull-down: QP as a diode, its emitter to RP's upper end
rect metal1 [expr {$xqp + 0.925}] [expr {$ybL - 0.12}] [expr {$xqp + 1.3}] [expr {$ycL + 0.24}]
set xnp [expr {$xrp + 0.25}]; set ynp [head_hi $yvee 5.5]
rect metal2 $xqp 5.0 [expr {$xnp + 0.15}] 5.6
rect metal2 [expr {$xnp - 0.15}] 5.0 [expr {$xnp + 0.15}] $ynp
via1 $xnp $ynp

# X: Q1 EMITTER, R1 AND R2P
set xxr [expr {$xq1 - 0.65}]
rect metal2 [expr {$xq1 - 0.925}] $ebL [expr {$xq1 - 0.4}] [expr {$yx + 0.15}]
via1 $xxr $yx
seg metal1 $wrun [expr {$xxr - 0.15}] $yx [expr {$c1 + 0.98}] $yx
rect metal1 [expr {$c1 + 0.02}] 3.57 [expr {$c1 + 0.98}] [expr {$yx + 0.15}]
# R2P lower end back to R1, under the bank
rect metal1 [expr {$c1 + 0.02}] 3.57 [expr {$xr2p + 0.5}] 3.87

# C1 AND C2: COLLECTORS UP TO THE CASCODES
foreach {x xl} [list $xq1 [expr {$xq1 - 0.3}] $xq2 [expr {$xq2 - 0.9}]] {
    rect metal1 $xl $ycL [expr {$x + 0.925}] 7.55
    via1 [expr {$x + 0.5}] 7.2
    rect metal2 [expr {$x + 0.2}] 7.05 [expr {$x + 0.8}] [expr {$ebU + 0.1}]
}

# E2: Q2 EMITTER TO R2A
set xe2 11.75
rect metal2 [expr {$xe2 - 0.25}] $etL [expr {$xe2 + 0.25}] [expr {$ye2 + 0.15}]
via1 $xe2 $ye2
seg metal1 $wrun [expr {$xe2 - 0.15}] $ye2 [expr {$c7 + 0.98}] $ye2

# R2A TO R2B TO R2P
set yr2t [sil_hi $yr2 10.35]
rect metal1 [expr {$c7 + 0.02}] [expr {$yr2t - 0.13}] [expr {$c8 + 0.98}] [expr {$yr2t + 0.13}]
rect metal1 [expr {$c8 + 0.02}] 4.63 [expr {$c8 + 0.98}] [sil_lo $yr2]

# S: COMPARATOR TAIL
set xs [expr {$xqt + 0.55}]
rect metal1 [expr {$xqt + 0.15}] $ycL [expr {$xqt + 0.925}] 7.55
via1 $xs 7.2
rect metal2 [expr {$xs - 0.3}] 7.05 [expr {$xs + 0.3}] 12.5
seg metal2 0.4 [expr {$xqa - 0.3}] 12.3 [expr {$xs + 0.3}] 12.3
foreach x [list $xqa $xqb] {
    rect metal2 [expr {$x - 0.3}] 12.1 [expr {$x + 0.3}] [expr {$ebU + 0.1}]
}

# ST: QT EMITTER TO RT
set xst [expr {$xqt - 0.7}]
rect metal2 [expr {$xst - 0.225}] $etL [expr {$xst + 0.225}] [expr {$yst + 0.15}]
via1 $xst $yst
seg metal1 $wrun [expr {$xst - 0.15}] $yst [expr {$c2 + 0.48}] $yst

# N1: CASCODE BASES AND QD EMITTER
seg metal1 0.24 [expr {$xqc1 + 0.9}] $ybU [expr {$xqc2 - 0.9}] $ybU
seg metal1 0.24 [expr {$xqc2 + 0.9}] $ybU 11.75 $ybU
via1 11.6 $ybU
seg metal2 0.3 11.45 $ybU [expr {$xqd - 0.5}] $ybU
rect metal2 [expr {$xqd - 0.925}] [expr {$ybU - 0.15}] [expr {$xqd + 0.925}] [expr {$ebU + 0.1}]
# Riser left of QC1 to the n1 run
set xn1 1.2
seg metal1 0.24 [expr {$xn1 - 0.15}] $ybU [expr {$xqc1 - 0.9}] $ybU
seg metal1 0.3 $xn1 $ybU $xn1 [expr {$yn1 + 0.15}]
via1 $xn1 $yn1

# FIXED-BASE DEVICES ON VCC
# QD and QHC: base and collector joined at the side, collector up to the VCC rail
foreach x [list $xqd $xqhc] {
    rect metal1 [expr {$x + 0.925}] [expr {$ybU - 0.12}] [expr {$x + 1.3}] [expr {$ycU + 0.24}]
    rect metal1 [expr {$x - 0.925}] $ycU [expr {$x + 0.925}] $vcc_in
}

# UPPER COLLECTORS AND BASES TO THEIR RUNS
# collectors: QC1 a, QC2 b, QA k, QB n1
foreach {x xc ytrk} [list $xqc1 $xqc1 $ya $xqc2 $xqc2 $yb $xqa [expr {$xqa - 0.5}] $yk $xqb [expr {$xqb - 0.5}] $yn1] {
    rect metal1 [expr {$xc - 0.3}] $ycU [expr {$xc + 0.3}] [expr {$ytrk + 0.15}]
    via1 $xc $ytrk
}
# bases beside the device: QA b, QB a, QH k
foreach {x ytrk} [list $xqa $yb $xqb $ya $xqh $yk] {
    set xv [expr {$x + 1.4}]
    seg metal1 0.24 [expr {$x + 0.9}] $ybU [expr {$xv + 0.15}] $ybU
    seg metal1 0.3 $xv $ybU $xv [expr {$ytrk + 0.15}]
    via1 $xv $ytrk
}

# NH: BETA HELPER COLLECTOR TO QHC
set ynh 17.3
rect metal1 [expr {$xqh - 0.925}] $ycU [expr {$xqh - 0.1}] [expr {$ynh + 0.35}]
via1_array [expr {$xqh - 0.5}] $ynh 2 1
seg metal2 0.4 [expr {$xqh - 0.95}] $ynh [expr {$xqhc + 0.3}] $ynh
rect metal2 [expr {$xqhc - 0.925}] $etU [expr {$xqhc + 0.925}] [expr {$ynh + 0.2}]

# RUNS ABOVE THE UPPER BAND AND DROPS TO THE BANK
# a to RA, b to RB, n1 to RD1, k to RK2
set xra [expr {$c1 + 0.25}]; set xrb [expr {$c2 + 0.25}]
set xrd1 [expr {$c4 + 0.25}]; set xrk2 [expr {$c6 + 0.25}]
seg metal2 $wtrk [expr {$xqc1 - 0.15}] $ya [expr {$xra + 0.15}] $ya
seg metal2 $wtrk [expr {$xqc2 - 0.15}] $yb [expr {$xrb + 0.15}] $yb
seg metal2 $wtrk [expr {$xn1 - 0.15}] $yn1 [expr {$xrd1 + 0.15}] $yn1
seg metal2 $wtrk [expr {$xqa - 0.65}] $yk [expr {$xrk2 + 0.15}] $yk
foreach {x ytrk yhead} [list $xra $ya [head_lo [ytop 5.5]] $xrb $yb [head_lo [ytop 5.5]] \
                            $xrk2 $yk [head_hi $yrk2 10]] {
    rect metal2 [expr {$x - 0.15}] $yhead [expr {$x + 0.15}] $ytrk
    via1 $x $yhead
}
# RD1's upper end lies on the n1 run
via1 $xrd1 [head_hi $yrd1 10]

# ND: RD2 TO RD1
rect metal1 [expr {$c3 + 0.02}] [expr {[head_lo $yrd1] - 0.15}] [expr {$c4 + 0.48}] [expr {[head_hi $yvee 10] + 0.15}]

# NK: RK1 TO RK2
set yk1 [head_lo [ytop 10]]; set yk2 [head_lo $yrk2]
set xrk1 [expr {$c5 + 0.25}]
via1 $xrk1 $yk1
seg metal2 0.3 [expr {$xrk1 - 0.15}] $yk1 [expr {$xrk2 + 0.15}] $yk1
rect metal2 [expr {$xrk2 - 0.15}] $yk2 [expr {$xrk2 + 0.15}] $yk1
via1 $xrk2 $yk2

finish
quit -noprompt
