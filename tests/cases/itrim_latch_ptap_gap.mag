magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797733253
<< checkpaint >>
rect -22000 -22000 29776 27292
<< metal1 >>
rect 0 4692 7776 5292
rect 274 4398 1166 4692
rect 1434 4398 2326 4692
rect 400 3582 1040 4054
rect 400 3378 618 3582
rect 822 3378 1040 3582
rect 400 3202 1040 3378
rect 1560 3962 2200 4054
rect 1560 3758 1778 3962
rect 1982 3758 2200 3962
rect 1560 3202 2200 3758
rect 2720 3962 3360 4000
rect 2720 3758 2938 3962
rect 3142 3758 3360 3962
rect 2720 3202 3360 3758
rect 4570 3880 4630 3890
rect 4570 3840 4580 3880
rect 4620 3840 4630 3880
rect 3880 3582 4520 3620
rect 3410 3500 3470 3510
rect 3410 3460 3420 3500
rect 3460 3460 3470 3500
rect 1170 2796 1230 2802
rect 900 2792 1230 2796
rect 900 2752 1180 2792
rect 1220 2752 1230 2792
rect 900 2748 1230 2752
rect 1170 2742 1230 2748
rect 1266 2796 1326 2802
rect 3410 2796 3470 3460
rect 3880 3378 4098 3582
rect 4302 3378 4520 3582
rect 3880 3202 4520 3378
rect 4570 2796 4630 3840
rect 1266 2792 1700 2796
rect 1266 2752 1276 2792
rect 1316 2752 1700 2792
rect 1266 2748 1700 2752
rect 3220 2748 3470 2796
rect 4380 2748 4630 2796
rect 1266 2742 1326 2748
rect 535 2222 2780 2440
rect 535 2018 618 2222
rect 822 2018 1778 2222
rect 1982 2018 2780 2222
rect 535 1800 2780 2018
rect 2855 2222 4385 2440
rect 2855 2018 2938 2222
rect 3142 2018 4098 2222
rect 4302 2018 4385 2222
rect 2855 1800 4385 2018
rect 1120 1702 1760 1740
rect 1120 1498 1338 1702
rect 1542 1498 1760 1702
rect 92 1222 644 1290
rect 1120 1268 1760 1498
rect 2140 1268 2780 1800
rect 3440 1268 4080 1800
rect 4760 1268 5080 4692
rect 5270 3880 5330 3890
rect 5270 3840 5280 3880
rect 5320 3840 5330 3880
rect 92 1020 266 1222
rect 256 1018 266 1020
rect 470 1020 644 1222
rect 470 1018 480 1020
rect 256 1008 480 1018
rect 1130 862 1190 868
rect 3090 862 3150 868
rect 1130 858 1260 862
rect 1130 818 1140 858
rect 1180 818 1260 858
rect 1130 814 1260 818
rect 2780 858 3150 862
rect 2780 818 3100 858
rect 3140 818 3150 858
rect 2780 814 3150 818
rect 1130 808 1190 814
rect 3090 808 3150 814
rect 3186 862 3246 868
rect 5270 862 5330 3840
rect 5920 1268 6240 4692
rect 6430 3500 6490 3510
rect 6430 3460 6440 3500
rect 6480 3460 6490 3500
rect 6430 862 6490 3460
rect 6864 2783 7156 2812
rect 6864 2661 6949 2783
rect 7071 2661 7156 2783
rect 6864 2598 7156 2661
rect 7328 2783 7620 2812
rect 7328 2661 7413 2783
rect 7535 2661 7620 2783
rect 7328 2598 7620 2661
rect 3186 858 3580 862
rect 3186 818 3196 858
rect 3236 818 3580 858
rect 3186 814 3580 818
rect 5100 814 5330 862
rect 6260 814 6490 862
rect 3186 808 3246 814
rect 0 0 7776 600
<< via1 >>
rect 618 3378 822 3582
rect 1778 3758 1982 3962
rect 2938 3758 3142 3962
rect 4580 3840 4620 3880
rect 3420 3460 3460 3500
rect 1180 2752 1220 2792
rect 4098 3378 4302 3582
rect 1276 2752 1316 2792
rect 618 2018 822 2222
rect 1778 2018 1982 2222
rect 2938 2018 3142 2222
rect 4098 2018 4302 2222
rect 1338 1498 1542 1702
rect 5280 3840 5320 3880
rect 266 1018 470 1222
rect 1140 818 1180 858
rect 3100 818 3140 858
rect 6440 3460 6480 3500
rect 6949 2661 7071 2783
rect 7413 2661 7535 2783
rect 3196 818 3236 858
<< metal2 >>
rect 5403 4020 5445 4300
rect 1560 3962 5445 4020
rect 1560 3758 1778 3962
rect 1982 3758 2938 3962
rect 3142 3880 5445 3962
rect 3142 3840 4580 3880
rect 4620 3840 5280 3880
rect 5320 3840 5445 3880
rect 3142 3758 5445 3840
rect 1560 3700 5445 3758
rect 400 3582 6490 3640
rect 400 3378 618 3582
rect 822 3500 4098 3582
rect 822 3460 3420 3500
rect 3460 3460 4098 3500
rect 822 3378 4098 3460
rect 4302 3500 6490 3582
rect 4302 3460 6440 3500
rect 6480 3460 6490 3500
rect 4302 3378 6490 3460
rect 400 3320 6490 3378
rect 5499 3060 5541 3320
rect 535 2222 905 2883
rect 535 2018 618 2222
rect 822 2018 905 2222
rect 1179 2792 1221 2802
rect 1179 2752 1180 2792
rect 1220 2752 1221 2792
rect 1179 2200 1221 2752
rect 1275 2792 1317 2802
rect 1275 2752 1276 2792
rect 1316 2752 1317 2792
rect 1275 2200 1317 2752
rect 1695 2222 2065 2883
rect 535 1997 905 2018
rect 1695 2018 1778 2222
rect 1982 2018 2065 2222
rect 1695 1997 2065 2018
rect 2855 2222 3225 2883
rect 2855 2018 2938 2222
rect 3142 2018 3225 2222
rect 2855 1997 3225 2018
rect 4015 2222 4385 2883
rect 5691 2720 5733 3040
rect 6939 2792 7081 2793
rect 7403 2792 7545 2793
rect 6930 2783 7090 2792
rect 6930 2720 6949 2783
rect 4015 2018 4098 2222
rect 4302 2018 4385 2222
rect 4015 1997 4385 2018
rect 4840 2661 6949 2720
rect 7071 2661 7090 2783
rect 4840 2560 7090 2661
rect 7394 2783 7554 2792
rect 7394 2661 7413 2783
rect 7535 2661 7554 2783
rect 1120 1702 3920 1760
rect 1120 1498 1338 1702
rect 1542 1498 3920 1702
rect 1120 1440 3920 1498
rect 228 1222 1440 1280
rect 228 1018 266 1222
rect 470 1018 1440 1222
rect 228 960 1440 1018
rect 2440 909 2760 1440
rect 1130 858 1190 888
rect 1130 818 1140 858
rect 1180 818 1190 858
rect 1130 788 1190 818
rect 3099 858 3141 1380
rect 3099 818 3100 858
rect 3140 818 3141 858
rect 3099 808 3141 818
rect 3195 858 3237 1380
rect 3600 909 3920 1440
rect 4840 909 5000 2560
rect 7394 2480 7554 2661
rect 5740 2320 7554 2480
rect 5787 2000 5829 2320
rect 6000 909 6160 2320
rect 3195 818 3196 858
rect 3236 818 3237 858
rect 3195 808 3237 818
<< via2 >>
rect 1140 818 1180 858
<< metal3 >>
rect 0 858 7776 1092
rect 0 818 1140 858
rect 1180 818 7776 858
rect 0 672 7776 818
use ptap1_1x1  ptap0 ../../build/devices
timestamp 2083213696
transform 1 0 122 0 1 240
box -26 -26 182 182
use ptap1_1x1  ptap1
timestamp 2083213696
transform 1 0 1966 0 1 240
box -26 -26 182 182
use ptap1_1x1  ptap3
timestamp 2083213696
transform 1 0 5654 0 1 240
box -26 -26 182 182
use ptap1_1x1  ptap4
timestamp 2083213696
transform 1 0 7498 0 1 240
box -26 -26 182 182
use npn13G2_nx1  XQ1 ../../build/devices
timestamp 2083213696
transform 1 0 720 0 1 3000
box -656 -652 656 742
use npn13G2_nx1  XQ2
timestamp 2083213696
transform 1 0 1880 0 1 3000
box -656 -652 656 742
use npn13G2_nx1  XQ3
timestamp 2083213696
transform 1 0 4200 0 1 3000
box -656 -652 656 742
use npn13G2_nx1  XQ4
timestamp 2083213696
transform 1 0 3040 0 1 3000
box -656 -652 656 742
use npn13G2_nx1  XQ5
timestamp 2083213696
transform 1 0 2600 0 1 1066
box -656 -652 656 742
use npn13G2_nx1  XQ6
timestamp 2083213696
transform 1 0 3760 0 1 1066
box -656 -652 656 742
use npn13G2_nx1  XQ7
timestamp 2083213696
transform 1 0 1440 0 1 1066
box -656 -652 656 742
use npn13G2_nx1  XQ8
timestamp 2083213696
transform 1 0 4920 0 1 1066
box -656 -652 656 742
use npn13G2_nx1  XQ9
timestamp 2083213696
transform 1 0 6080 0 1 1066
box -656 -652 656 742
use rppd_w2p8_l1p77  XRE ../../build/devices
timestamp 2083213696
transform 1 0 88 0 1 640
box 0 -86 560 440
use rppd_w1p5_l9p66  XRF1 ../../build/devices
timestamp 2083213696
transform 1 0 6860 0 1 640
box 0 -86 300 2018
use rppd_w1p5_l9p66  XRF2
timestamp 2083213696
transform 1 0 7324 0 1 640
box 0 -86 300 2018
use rppd_w4p5_l1p46  XRL1 ../../build/devices
timestamp 2083213696
transform 1 0 1430 0 1 4080
box 0 -86 900 378
use rppd_w4p5_l1p46  XRL2
timestamp 2083213696
transform 1 0 270 0 1 4080
box 0 -86 900 378
<< labels >>
rlabel metal1 0 0 7776 600 0 VEE
port 1 nsew ground bidirectional
rlabel metal1 0 4692 7776 5292 0 VCC
port 2 nsew power bidirectional
rlabel metal3 0 672 7776 1092 0 VBIAS
port 3 nsew signal input
rlabel metal2 3099 808 3141 1380 0 CK
port 4 nsew signal input
rlabel metal2 3195 808 3237 1380 0 CKN
port 5 nsew signal input
rlabel metal2 1179 2200 1221 2802 0 D
port 6 nsew signal input
rlabel metal2 1275 2200 1317 2802 0 DN
port 7 nsew signal input
rlabel metal2 5403 3740 5445 4300 0 Q
port 8 nsew signal output
rlabel metal2 5499 3060 5541 3600 0 QN
port 9 nsew signal output
rlabel metal2 5691 2640 5733 3040 0 QE
port 10 nsew signal output
rlabel metal2 5787 2000 5829 2400 0 QEN
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 7776 5292
string LEFclass CORE
string LEFsite itrim_site
string LEFsymmetry X Y
<< end >>
