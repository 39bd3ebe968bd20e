v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} 0 -280 0 0 0.4 0.4 {}
T {Constant-gm core} 640 -180 0 0 0.3 0.3 {}
T {Start-up} 1540 -180 0 0 0.3 0.3 {}
T {Cascode bias} 1800 -180 0 0 0.3 0.3 {}
T {Test mirror} 2440 -180 0 0 0.3 0.3 {}
T {Reference outputs} 2810 -180 0 0 0.3 0.3 {}
T {Source resistor and trim} 100 320 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vdd}
N 0 -100 2900 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 1 {name=M3 model=sg13_lv_pmos spiceprefix=X w=12u l=4u ng=4 m=1}
T {PMOS diode, long so the 1:1 mirror
holds over 0.2 V of Vds difference} 360 -30 0 0 0.2 0.2 {}
N 700 -30 700 -100 {}
N 700 0 690 0 {}
N 690 0 690 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=12u l=4u ng=4 m=1}
T {1:1 copy of M3 into
the NMOS diode} 1310 -30 0 0 0.2 0.2 {}
N 1220 -30 1220 -100 {}
N 1220 0 1230 0 {}
N 1230 0 1230 -100 {}
N 740 0 760 0 {}
N 760 0 980 0 {}
N 980 0 1180 0 {}
C {lab_wire.sym} 880 0 0 0 {name=l1 sig_type=std_logic lab=vp}
N 700 30 700 130 {}
N 700 130 700 230 {}
N 700 130 760 130 {}
N 760 130 760 0 {}
N 580 130 700 130 {}
C {sg13g2_pr/cap_cpara.sym} 580 160 0 0 {name=Cw2 model=cparasitic spiceprefix=X C=20f}
N 580 190 580 220 {}
C {lab_pin.sym} 580 220 0 0 {name=l2 sig_type=std_logic lab=vss}
T {Estimated wire load of the
PMOS gate line to its mirrors} 360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=8u l=2u ng=8 m=1}
T {Four fingers of M1 each, K = 4} 360 240 0 0 0.2 0.2 {}
N 700 260 690 260 {}
N 690 260 690 330 {}
C {lab_pin.sym} 690 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=2 m=1}
T {Unit side of the K = 4 pair,
2 um for matching and
output resistance} 1240 320 0 0 0.2 0.2 {}
N 1220 260 1230 260 {}
N 1230 260 1230 600 {}
N 1220 290 1220 600 {}
N 1220 600 1220 1760 {}
N 740 260 980 260 {}
N 980 260 1160 260 {}
N 1160 260 1180 260 {}
C {lab_wire.sym} 880 260 0 0 {name=l4 sig_type=std_logic lab=vn}
N 1220 30 1220 130 {}
N 1220 130 1220 200 {}
N 1220 200 1220 230 {}
N 1220 130 1160 130 {}
N 1160 130 1160 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 130 0 0 {name=Mstart model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
N 980 100 980 0 {}
N 980 160 980 260 {}
N 940 130 910 130 {}
C {lab_pin.sym} 910 130 0 0 {name=l5 sig_type=std_logic lab=xs}
N 980 130 990 130 {}
N 990 130 990 200 {}
C {lab_pin.sym} 990 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Start-up device, dumps
current from vp into vn
while vn sits at zero} 780 160 0 0 0.2 0.2 {}
N 1220 200 1400 200 {}
N 1400 200 1580 200 {}
C {sg13g2_pr/cap_cpara.sym} 1400 260 0 0 {name=Cw1 model=cparasitic spiceprefix=X C=20f}
N 1400 200 1400 230 {}
N 1400 290 1400 600 {}
T {Estimated wire load of the NMOS
gate line to its mirrors} 1420 300 0 0 0.2 0.2 {}
N 700 290 700 330 {}
N 700 330 700 380 {}
N 700 330 890 330 {}
C {sg13g2_pr/cap_cpara.sym} 890 360 0 0 {name=Cw3 model=cparasitic spiceprefix=X C=5f}
N 890 390 890 570 {}
T {Estimated wire load of the
source node to the resistor} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 410 0 1 {name=Rb0 model=rppd spiceprefix=X w=1u l=28.6u m=1 b=0 body=vss}
T {Fixed part, with the trim about
19.5 kOhm at code 8 for 5 uA} 250 385 0 0 0.2 0.2 {}
N 700 440 700 460 {}
C {sg13g2_pr/rppd.sym} 700 490 0 1 {name=Rb1 model=rppd spiceprefix=X w=1u l=28.6u m=1 b=0 body=vss}
T {Second half of the fixed part} 250 470 0 0 0.2 0.2 {}
N 700 520 700 530 {}
N 700 530 700 540 {}
C {sg13g2_pr/rppd.sym} 700 570 0 1 {name=Ru0a model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
T {One LSB unit, about 660 Ohm
or 3.4% of the core resistor} 250 545 0 0 0.2 0.2 {}
N 700 600 700 610 {}
N 700 610 700 620 {}
C {sg13g2_pr/rppd.sym} 700 650 0 1 {name=Ru1a model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
T {Ru1a and Ru1b, units of
the two-unit segment} 250 625 0 0 0.2 0.2 {}
N 700 680 700 700 {}
C {sg13g2_pr/rppd.sym} 700 730 0 1 {name=Ru1b model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 760 700 770 {}
N 700 770 700 780 {}
C {sg13g2_pr/rppd.sym} 700 810 0 1 {name=Ru2a model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
T {Ru2a to Ru2d, units of
the four-unit segment} 250 785 0 0 0.2 0.2 {}
N 700 840 700 860 {}
C {sg13g2_pr/rppd.sym} 700 890 0 1 {name=Ru2b model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 920 700 940 {}
C {sg13g2_pr/rppd.sym} 700 970 0 1 {name=Ru2c model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1000 700 1020 {}
C {sg13g2_pr/rppd.sym} 700 1050 0 1 {name=Ru2d model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1080 700 1090 {}
N 700 1090 700 1100 {}
C {sg13g2_pr/rppd.sym} 700 1130 0 1 {name=Ru3a model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
T {Ru3a to Ru3h, units of
the eight-unit segment} 250 1105 0 0 0.2 0.2 {}
N 700 1160 700 1180 {}
C {sg13g2_pr/rppd.sym} 700 1210 0 1 {name=Ru3b model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1240 700 1260 {}
C {sg13g2_pr/rppd.sym} 700 1290 0 1 {name=Ru3c model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1320 700 1340 {}
C {sg13g2_pr/rppd.sym} 700 1370 0 1 {name=Ru3d model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1400 700 1420 {}
C {sg13g2_pr/rppd.sym} 700 1450 0 1 {name=Ru3e model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1480 700 1500 {}
C {sg13g2_pr/rppd.sym} 700 1530 0 1 {name=Ru3f model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1560 700 1580 {}
C {sg13g2_pr/rppd.sym} 700 1610 0 1 {name=Ru3g model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1640 700 1660 {}
C {sg13g2_pr/rppd.sym} 700 1690 0 1 {name=Ru3h model=rppd spiceprefix=X w=1u l=2.3u m=1 b=0 body=vss}
N 700 1720 700 1760 {}
C {lab_pin.sym} 700 360 0 1 {name=l7 sig_type=std_logic lab=vr}
C {ipin.sym} 0 570 0 0 {name=p3 lab=trim0}
C {ipin.sym} 0 730 0 0 {name=p4 lab=trim1}
C {ipin.sym} 0 890 0 0 {name=p5 lab=trim2}
C {ipin.sym} 0 1370 0 0 {name=p6 lab=trim3}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 570 0 0 {name=Msw0 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=5 m=1}
N 840 570 800 570 {}
C {lab_pin.sym} 800 570 0 0 {name=l8 sig_type=std_logic lab=trim0}
T {On when trim0 is high, so a high
bit bypasses its segment, about
105 Ohm at ss and 1.08 V against
a quarter LSB of 180 Ohm} 960 535 0 0 0.2 0.2 {}
N 700 530 880 530 {}
N 880 530 880 540 {}
N 700 610 880 610 {}
N 880 600 880 610 {}
N 880 610 880 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 730 0 0 {name=Msw1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=5 m=1}
N 840 730 800 730 {}
C {lab_pin.sym} 800 730 0 0 {name=l9 sig_type=std_logic lab=trim1}
T {High bit bypasses, same size as
Msw0 so each switch adds the
same error} 960 705 0 0 0.2 0.2 {}
N 700 770 880 770 {}
N 880 760 880 770 {}
N 880 770 880 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 890 0 0 {name=Msw2 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=5 m=1}
N 840 890 800 890 {}
C {lab_pin.sym} 800 890 0 0 {name=l10 sig_type=std_logic lab=trim2}
T {High bit bypasses, same size as Msw0} 960 865 0 0 0.2 0.2 {}
N 700 1090 880 1090 {}
N 880 920 880 1090 {}
N 880 1090 880 1340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1370 0 0 {name=Msw3 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=5 m=1}
N 840 1370 800 1370 {}
C {lab_pin.sym} 800 1370 0 0 {name=l11 sig_type=std_logic lab=trim3}
T {High bit bypasses, on at
the default code 8} 960 1345 0 0 0.2 0.2 {}
N 880 1400 880 1760 {}
N 880 570 890 570 {}
N 880 730 890 730 {}
N 880 890 890 890 {}
N 880 1370 890 1370 {}
N 890 570 890 730 {}
N 890 730 890 890 {}
N 890 890 890 1370 {}
N 890 1370 890 1760 {}
C {lab_wire.sym} 810 530 0 0 {name=l12 sig_type=std_logic lab=t0}
C {lab_wire.sym} 810 610 0 0 {name=l13 sig_type=std_logic lab=t1}
C {lab_wire.sym} 810 770 0 0 {name=l14 sig_type=std_logic lab=t2}
C {lab_wire.sym} 810 1090 0 0 {name=l15 sig_type=std_logic lab=t3}
C {lab_pin.sym} 700 450 0 1 {name=l16 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 700 690 0 1 {name=l17 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 700 850 0 1 {name=l18 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 700 930 0 1 {name=l19 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 700 1010 0 1 {name=l20 sig_type=std_logic lab=s2c}
C {lab_pin.sym} 700 1170 0 1 {name=l21 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 700 1250 0 1 {name=l22 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 700 1330 0 1 {name=l23 sig_type=std_logic lab=s3c}
C {lab_pin.sym} 700 1410 0 1 {name=l24 sig_type=std_logic lab=s3d}
C {lab_pin.sym} 700 1490 0 1 {name=l25 sig_type=std_logic lab=s3e}
C {lab_pin.sym} 700 1570 0 1 {name=l26 sig_type=std_logic lab=s3f}
C {lab_pin.sym} 700 1650 0 1 {name=l27 sig_type=std_logic lab=s3g}
C {iopin.sym} 0 1760 0 1 {name=p2 lab=vss}
N 0 1760 700 1760 {}
N 700 1760 880 1760 {}
N 880 1760 890 1760 {}
N 890 1760 1220 1760 {}
N 1220 600 2900 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 40 0 0 {name=Mpu model=sg13_lv_pmos spiceprefix=X w=0.3u l=30u ng=1 m=1}
T {Weak pull-up, about 0.36 uA
at tt once the core runs} 1650 90 0 0 0.2 0.2 {}
N 1580 40 1550 40 {}
C {lab_pin.sym} 1550 40 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1620 10 1620 -100 {}
N 1620 40 1630 40 {}
N 1630 40 1630 -100 {}
N 1620 70 1620 120 {}
N 1620 120 1620 170 {}
N 1620 120 1590 120 {}
C {lab_pin.sym} 1590 120 0 0 {name=l29 sig_type=std_logic lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Msense model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {Pulls xs low once vn carries
core current, many times
the pull-up} 1700 230 0 0 0.2 0.2 {}
N 1620 230 1620 600 {}
N 1620 200 1630 200 {}
N 1630 200 1630 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 0 0 0 {name=Mbn model=sg13_lv_pmos spiceprefix=X w=12u l=4u ng=4 m=1}
T {5 uA copy of M3 for
the NMOS cascode gate} 1890 60 0 0 0.2 0.2 {}
N 1830 0 1800 0 {}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=vp}
N 1870 -30 1870 -100 {}
N 1870 0 1880 0 {}
N 1880 0 1880 -100 {}
N 1870 30 1870 300 {}
N 1870 300 1870 440 {}
N 1870 440 1870 490 {}
N 1870 300 1900 300 {}
C {lab_pin.sym} 1900 300 0 1 {name=l31 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 520 0 0 {name=Mdn model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
T {Narrow diode sets vcn so that
Mo1 and Mo2 keep about 0.3 V
of Vds at tt} 1890 370 0 0 0.2 0.2 {}
N 1830 520 1810 520 {}
N 1810 520 1810 440 {}
N 1810 440 1870 440 {}
N 1870 550 1870 600 {}
N 1870 520 1880 520 {}
N 1880 520 1880 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=Mt model=sg13_lv_pmos spiceprefix=X w=12u l=4u ng=4 m=1}
T {1:1 copy of M3, read
by the trim procedure} 2610 -30 0 0 0.2 0.2 {}
N 2480 0 2450 0 {}
C {lab_pin.sym} 2450 0 0 0 {name=l34 sig_type=std_logic lab=vp}
N 2520 -30 2520 -100 {}
N 2520 0 2530 0 {}
N 2530 0 2530 -100 {}
N 2520 30 2520 260 {}
N 2520 260 3150 260 {}
C {opin.sym} 3150 260 0 0 {name=p7 lab=itest}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 420 0 0 {name=Mk1 model=sg13_lv_nmos spiceprefix=X w=4.6u l=1u ng=4 m=1}
T {Cascode, keeps the current
within 0.6% from 0.5 V to 0.9 V} 2610 395 0 0 0.2 0.2 {}
N 2480 420 2450 420 {}
C {lab_pin.sym} 2450 420 0 0 {name=l35 sig_type=std_logic lab=vcn}
N 2520 390 2520 320 {}
N 2520 320 3150 320 {}
C {iopin.sym} 3150 320 0 0 {name=p8 lab=ib_ota1}
N 2520 450 2520 480 {}
N 2520 480 2520 510 {}
C {lab_pin.sym} 2520 480 0 0 {name=l36 sig_type=std_logic lab=m1}
N 2520 420 2530 420 {}
N 2530 420 2530 540 {}
N 2530 540 2530 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 540 0 0 {name=Mo1 model=sg13_lv_nmos spiceprefix=X w=4.6u l=2u ng=4 m=1}
T {2.3:1 copy of M1 for the 11.5 uA
stage-1 reference, sized for the
slew at the cold slow corner} 2610 520 0 0 0.2 0.2 {}
N 2480 540 2450 540 {}
C {lab_pin.sym} 2450 540 0 0 {name=l37 sig_type=std_logic lab=vn}
N 2520 570 2520 600 {}
N 2520 540 2530 540 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 420 0 0 {name=Mk2 model=sg13_lv_nmos spiceprefix=X w=4.6u l=1u ng=4 m=1}
T {Cascode, keeps the current
within 0.6% from 0.5 V to 0.9 V} 2980 395 0 0 0.2 0.2 {}
N 2850 420 2820 420 {}
C {lab_pin.sym} 2820 420 0 0 {name=l41 sig_type=std_logic lab=vcn}
N 2890 390 2890 360 {}
N 2890 360 3150 360 {}
C {iopin.sym} 3150 360 0 0 {name=p9 lab=ib_ota2}
N 2890 450 2890 480 {}
N 2890 480 2890 510 {}
C {lab_pin.sym} 2890 480 0 0 {name=l42 sig_type=std_logic lab=m2}
N 2890 420 2900 420 {}
N 2900 420 2900 540 {}
N 2900 540 2900 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 540 0 0 {name=Mo2 model=sg13_lv_nmos spiceprefix=X w=4.6u l=2u ng=4 m=1}
T {2.3:1 copy of M1 for the 11.5 uA
stage-2 reference, sized for the
slew at the cold slow corner} 2980 520 0 0 0.2 0.2 {}
N 2850 540 2820 540 {}
C {lab_pin.sym} 2820 540 0 0 {name=l43 sig_type=std_logic lab=vn}
N 2890 570 2890 600 {}
N 2890 540 2900 540 {}
