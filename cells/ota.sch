v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Three-stage DFCFC OTA} 0 -180 0 0 0.4 0.4 {}
T {Bias mirrors} 100 -60 0 0 0.3 0.3 {}
T {First stage} 1250 -60 0 0 0.3 0.3 {}
T {Second stage} 2300 -60 0 0 0.3 0.3 {}
T {Damping-factor control} 3400 -60 0 0 0.3 0.3 {}
T {Third stage, Cm1 and output capacitors} 4660 -60 0 0 0.3 0.3 {}
T {CMFB reference replica} 5760 -60 0 0 0.3 0.3 {}
T {Push-pull sinks} 6700 -60 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1200 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 300 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 340 0 0 {name=p4 lab=inn}
C {opin.sym} 7400 500 0 0 {name=p5 lab=outp}
C {opin.sym} 7400 560 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 400 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} 0 460 0 0 {name=p8 lab=rst}
C {ipin.sym} 0 500 0 0 {name=p9 lab=rst_b}
C {ipin.sym} 0 560 0 0 {name=p10 lab=ib_ota1}
C {ipin.sym} 0 160 0 0 {name=p11 lab=ib_ota2}
C {opin.sym} 7400 180 0 0 {name=p12 lab=ib_cmfb}
N 0 0 6040 0 {}
N 0 1200 5490 1200 {}
N 5490 1200 6740 1200 {}
N 6740 1200 6750 1200 {}
N 6750 1200 7150 1200 {}
N 7150 1200 7160 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 1 {name=Mbp2 model=sg13_lv_pmos spiceprefix=X w=5u l=0.5u ng=1 m=1}
T {11.5 uA in} 100 180 0 0 0.2 0.2 {}
N 200 70 200 0 {}
N 200 100 190 100 {}
N 190 100 190 0 {}
N 240 100 250 100 {}
N 250 100 380 100 {}
N 250 100 250 160 {}
N 200 130 200 160 {}
N 0 160 200 160 {}
N 200 160 250 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mbp4 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {23 uA into the
tail reference} 440 150 0 0 0.2 0.2 {}
N 420 70 420 0 {}
N 420 100 430 100 {}
N 430 100 430 0 {}
N 420 130 420 1000 {}
N 420 1000 420 1050 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=Mbn2 model=sg13_lv_nmos spiceprefix=X w=20u l=0.5u ng=4 m=1}
T {5 um fingers like Mt2,
at 1 uA/um for a low Vdsat} 440 960 0 0 0.2 0.2 {}
N 420 1110 420 1200 {}
N 420 1080 430 1080 {}
N 430 1080 430 1200 {}
N 380 1080 370 1080 {}
N 370 1080 370 1000 {}
N 370 1000 420 1000 {}
N 260 1000 370 1000 {}
C {lab_wire.sym} 340 1000 0 0 {name=l1 sig_type=std_logic lab=vbt}
C {sg13g2_pr/cap_cpara.sym} 260 1030 0 0 {name=Cw9 model=cparasitic spiceprefix=X C=10f lvs_ignore=open}
T {Estimated wire load} 130 1100 0 0 0.2 0.2 {}
N 260 1060 260 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=Mbp3 model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {23 uA into the
NMOS reference} 720 150 0 0 0.2 0.2 {}
N 700 70 700 0 {}
N 700 100 710 100 {}
N 710 100 710 0 {}
N 660 100 620 100 {}
C {lab_pin.sym} 620 100 0 0 {name=l2 sig_type=std_logic lab=ib_ota2}
N 700 130 700 1000 {}
N 700 1000 700 1050 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1080 0 1 {name=Mbn1 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {23 uA/um at L = 1 um, low
gm/Id for quiet first-stage
loads} 720 900 0 0 0.2 0.2 {}
N 700 1110 700 1200 {}
N 700 1080 690 1080 {}
N 690 1080 690 1200 {}
N 740 1080 750 1080 {}
N 750 1080 750 1000 {}
N 750 1000 700 1000 {}
N 750 1080 850 1080 {}
N 850 1080 1210 1080 {}
C {lab_wire.sym} 1000 1080 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 850 1110 0 0 {name=Cw1 model=cparasitic spiceprefix=X C=10f lvs_ignore=open}
T {Estimated wire load} 865 1145 0 0 0.2 0.2 {}
N 850 1140 850 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 1 {name=Mbp1 model=sg13_lv_pmos spiceprefix=X w=5u l=0.5u ng=1 m=1}
T {One 5 um unit of the
tail, 11.5 uA in} 820 150 0 0 0.2 0.2 {}
N 960 70 960 0 {}
N 960 100 950 100 {}
N 950 100 950 0 {}
N 1000 100 1010 100 {}
N 1010 100 1010 160 {}
N 960 130 960 160 {}
N 960 160 1010 160 {}
N 1010 100 1560 100 {}
C {lab_wire.sym} 1120 100 0 0 {name=l4 sig_type=std_logic lab=ib_ota1}
N 960 160 960 200 {}
C {sg13g2_pr/cap_cpara.sym} 960 230 0 0 {name=Cw2 model=cparasitic spiceprefix=X C=10f lvs_ignore=open}
T {Estimated wire load} 820 310 0 0 0.2 0.2 {}
N 960 260 960 290 {}
C {lab_pin.sym} 960 290 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=Mt1 model=sg13_lv_pmos spiceprefix=X w=90u l=0.5u ng=18 m=1}
T {18 units, 200 uA, of which the pair
takes 142 uA and the sensors the
surplus that sets the common mode} 1720 60 0 0 0.2 0.2 {}
N 1600 70 1600 0 {}
N 1600 100 1610 100 {}
N 1610 100 1610 0 {}
N 1600 130 1600 180 {}
N 1250 180 1260 180 {}
N 1260 180 1470 180 {}
N 1470 180 1600 180 {}
N 1600 180 1730 180 {}
N 1730 180 1940 180 {}
N 1940 180 1950 180 {}
C {lab_wire.sym} 1540 180 0 0 {name=l6 sig_type=std_logic lab=vs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 260 0 0 {name=M1a model=sg13_lv_pmos spiceprefix=X w=120u l=0.3u ng=20 m=1}
T {Near weak inversion, gm/Id
near 19 at 71 uA, so the slew
asks little of the sinks} 1265 300 0 0 0.2 0.2 {}
N 1250 230 1250 180 {}
N 1250 260 1340 260 {}
C {lab_pin.sym} 1340 260 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 1210 260 1190 260 {}
N 1190 260 1100 260 {}
C {lab_pin.sym} 1100 260 0 0 {name=l7 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cpara.sym} 1190 290 0 1 {name=Cw10 model=cparasitic spiceprefix=X C=15f lvs_ignore=open}
T {Estimated wiring of the
top plate to the pair} 1040 360 0 0 0.2 0.2 {}
N 1190 320 1190 340 {}
C {lab_pin.sym} 1190 340 0 0 {name=l8 sig_type=std_logic lab=vss}
N 1250 290 1250 460 {}
N 1250 460 1250 600 {}
N 1250 600 1250 730 {}
N 1250 730 1250 1050 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 260 0 1 {name=M1b model=sg13_lv_pmos spiceprefix=X w=120u l=0.3u ng=20 m=1}
T {Matched pair, body on vdd: the
body effect lifts vs1 by about
65 mV, which the pair's Vds keeps
at full swing and Mt1 can spare} 1760 300 0 0 0.2 0.2 {}
N 1950 230 1950 180 {}
N 1950 260 1860 260 {}
C {lab_pin.sym} 1860 260 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 1990 260 2010 260 {}
N 2010 260 2100 260 {}
C {lab_pin.sym} 2100 260 0 1 {name=l9 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cpara.sym} 2010 290 0 0 {name=Cw11 model=cparasitic spiceprefix=X C=15f lvs_ignore=open}
T {Estimated wiring of the
top plate to the pair} 2000 360 0 0 0.2 0.2 {}
N 2010 320 2010 340 {}
C {lab_pin.sym} 2010 340 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1950 290 1950 460 {}
N 1950 460 1950 600 {}
N 1950 600 1950 870 {}
N 1950 870 1950 1050 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 460 0 0 {name=M1sa model=sg13_lv_nmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
T {Common-mode sensor,
takes the tail surplus} 1265 475 0 0 0.2 0.2 {}
N 1470 430 1470 180 {}
N 1430 460 1250 460 {}
N 1470 460 1480 460 {}
N 1480 460 1480 400 {}
C {lab_pin.sym} 1480 400 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1470 490 1470 530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 460 0 1 {name=M1sb model=sg13_lv_nmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
T {Its drain on the pair's
common source sees no
differential signal} 1785 475 0 0 0.2 0.2 {}
N 1730 430 1730 180 {}
N 1770 460 1950 460 {}
N 1730 460 1720 460 {}
N 1720 460 1720 400 {}
C {lab_pin.sym} 1720 400 0 0 {name=l12 sig_type=std_logic lab=vss}
N 1730 490 1730 530 {}
N 1470 530 1560 530 {}
N 1560 530 1600 530 {}
N 1600 530 1730 530 {}
C {lab_wire.sym} 1680 530 0 0 {name=l13 sig_type=std_logic lab=vsx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 600 0 0 {name=Msx model=sg13_lv_nmos spiceprefix=X w=320u l=2u ng=64 m=1}
T {Diode under the sensors, its Vgs
rises in the cold with that of M2
and keeps Mt2 out of triode} 1290 560 0 0 0.2 0.2 {}
N 1600 570 1600 530 {}
N 1560 600 1560 530 {}
N 1600 630 1600 650 {}
N 1600 650 1600 670 {}
N 1600 600 1610 600 {}
N 1610 600 1610 650 {}
N 1610 650 1600 650 {}
C {lab_pin.sym} 1600 670 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1250 600 1170 600 {}
C {lab_wire.sym} 1240 600 0 0 {name=l15 sig_type=std_logic lab=n1a}
C {sg13g2_pr/cap_cpara.sym} 1170 630 0 1 {name=Cw3 model=cparasitic spiceprefix=X C=15f lvs_ignore=open}
T {Estimated wire load} 1040 700 0 0 0.2 0.2 {}
N 1170 660 1170 680 {}
C {lab_pin.sym} 1170 680 0 0 {name=l16 sig_type=std_logic lab=vss}
N 1950 600 2030 600 {}
C {lab_wire.sym} 2010 600 0 0 {name=l17 sig_type=std_logic lab=n1b}
C {sg13g2_pr/cap_cpara.sym} 2030 630 0 0 {name=Cw4 model=cparasitic spiceprefix=X C=15f lvs_ignore=open}
T {Estimated wire load} 2040 720 0 0 0.2 0.2 {}
N 2030 660 2030 680 {}
C {lab_pin.sym} 2030 680 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 800 2 0 {name=Mr1p model=sg13_lv_pmos spiceprefix=X w=60u l=0.3u ng=24 m=1}
T {The first-stage outputs sit near
0.65 V at ss_cold, where the NMOS
half is off, so this half clears them} 1270 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 800 0 0 {name=Mr1n model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=4 m=1}
T {1.3 kOhm at ss_cold clears Cm1's
charge within the sampling phase,
half-micron for a lower threshold} 1620 890 0 0 0.2 0.2 {}
N 1470 770 1470 730 {}
N 1730 770 1730 730 {}
N 1250 730 1470 730 {}
N 1470 730 1730 730 {}
N 1470 830 1470 870 {}
N 1730 830 1730 870 {}
N 1470 870 1730 870 {}
N 1730 870 1950 870 {}
N 1510 800 1540 800 {}
C {lab_pin.sym} 1540 800 0 1 {name=l19 sig_type=std_logic lab=rst_b}
N 1690 800 1660 800 {}
C {lab_pin.sym} 1660 800 0 0 {name=l20 sig_type=std_logic lab=rst}
N 1470 800 1460 800 {}
N 1460 800 1460 750 {}
C {lab_pin.sym} 1460 750 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 1730 800 1740 800 {}
N 1740 800 1740 850 {}
C {lab_pin.sym} 1740 850 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1080 0 0 {name=M1la model=sg13_lv_nmos spiceprefix=X w=3u l=1u ng=1 m=1}
T {71 uA load at low gm/Id,
its noise below the pair's} 1265 995 0 0 0.2 0.2 {}
N 1250 1110 1250 1200 {}
N 1250 1080 1260 1080 {}
N 1260 1080 1260 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 1080 0 1 {name=M1lb model=sg13_lv_nmos spiceprefix=X w=3u l=1u ng=1 m=1}
T {Matched load} 1940 1015 0 1 0.2 0.2 {}
N 1950 1110 1950 1200 {}
N 1950 1080 1940 1080 {}
N 1940 1080 1940 1200 {}
N 1990 1080 2030 1080 {}
C {lab_pin.sym} 2030 1080 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 100 0 0 {name=M2da model=sg13_lv_pmos spiceprefix=X w=53u l=0.2u ng=10 m=1}
T {Diode half of the load,
same density as the
third stage} 2365 195 0 0 0.2 0.2 {}
N 2350 70 2350 0 {}
N 2350 100 2360 100 {}
N 2360 100 2360 0 {}
N 2310 100 2300 100 {}
N 2300 100 2300 180 {}
N 2300 180 2350 180 {}
N 2350 130 2350 180 {}
N 2350 180 2610 180 {}
N 2350 180 2350 330 {}
N 2350 330 2350 600 {}
N 2350 600 2350 850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 100 0 1 {name=M2xa model=sg13_lv_pmos spiceprefix=X w=53u l=0.2u ng=10 m=1}
T {Cross-coupled half,
cancels the diode for
differential signals} 2600 135 0 1 0.2 0.2 {}
N 2610 70 2610 0 {}
N 2610 100 2600 100 {}
N 2600 100 2600 0 {}
N 2650 100 2670 100 {}
C {lab_pin.sym} 2670 100 0 1 {name=l24 sig_type=std_logic lab=n2b}
N 2610 130 2610 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2810 100 0 0 {name=M2xb model=sg13_lv_pmos spiceprefix=X w=53u l=0.2u ng=10 m=1}
T {Cross-coupled half} 2845 140 0 0 0.2 0.2 {}
N 2830 70 2830 0 {}
N 2830 100 2840 100 {}
N 2840 100 2840 0 {}
N 2790 100 2770 100 {}
C {lab_pin.sym} 2770 100 0 0 {name=l25 sig_type=std_logic lab=n2a}
N 2830 130 2830 180 {}
N 2830 180 3090 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 100 0 1 {name=M2db model=sg13_lv_pmos spiceprefix=X w=53u l=0.2u ng=10 m=1}
T {Diode half of the load} 2900 195 0 0 0.2 0.2 {}
N 3090 70 3090 0 {}
N 3090 100 3080 100 {}
N 3080 100 3080 0 {}
N 3130 100 3140 100 {}
N 3140 100 3140 180 {}
N 3090 180 3140 180 {}
N 3090 130 3090 180 {}
N 3090 180 3090 470 {}
N 3090 470 3090 600 {}
N 3090 600 3090 850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 400 2 0 {name=Mr2p model=sg13_lv_pmos spiceprefix=X w=24u l=0.3u ng=12 m=1}
T {PMOS half, wide so no hold
leaves a second-stage
differential for the next} 2400 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 400 0 0 {name=Mr2n model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=2 m=1}
T {Smaller than the first-stage
gate to keep C2 low,
half-micron for a lower
threshold} 2740 490 0 0 0.2 0.2 {}
N 2590 370 2590 330 {}
N 2850 370 2850 330 {}
N 2350 330 2590 330 {}
N 2590 330 2850 330 {}
N 2590 430 2590 470 {}
N 2850 430 2850 470 {}
N 2590 470 2850 470 {}
N 2850 470 3090 470 {}
N 2630 400 2660 400 {}
C {lab_pin.sym} 2660 400 0 1 {name=l26 sig_type=std_logic lab=rst_b}
N 2810 400 2780 400 {}
C {lab_pin.sym} 2780 400 0 0 {name=l27 sig_type=std_logic lab=rst}
N 2590 400 2580 400 {}
N 2580 400 2580 350 {}
C {lab_pin.sym} 2580 350 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 2850 400 2860 400 {}
N 2860 400 2860 450 {}
C {lab_pin.sym} 2860 450 0 1 {name=l29 sig_type=std_logic lab=vss}
N 2350 600 2270 600 {}
C {lab_wire.sym} 2340 600 0 0 {name=l30 sig_type=std_logic lab=n2a}
C {sg13g2_pr/cap_cpara.sym} 2270 630 0 1 {name=Cw5 model=cparasitic spiceprefix=X C=20f lvs_ignore=open}
T {Estimated wire load} 2180 700 0 0 0.2 0.2 {}
N 2270 660 2270 680 {}
C {lab_pin.sym} 2270 680 0 0 {name=l31 sig_type=std_logic lab=vss}
N 3090 600 3170 600 {}
C {lab_wire.sym} 3160 600 0 0 {name=l32 sig_type=std_logic lab=n2b}
C {sg13g2_pr/cap_cpara.sym} 3170 630 0 0 {name=Cw6 model=cparasitic spiceprefix=X C=20f lvs_ignore=open}
T {Estimated wire load} 3185 700 0 0 0.2 0.2 {}
N 3170 660 3170 680 {}
C {lab_pin.sym} 3170 680 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 880 0 0 {name=M2a model=sg13_lv_nmos spiceprefix=X w=144u l=0.5u ng=24 m=1}
T {Source-coupled so the crossed
Cm1 has no common-mode gain,
wide for a low Vgs} 2365 770 0 0 0.2 0.2 {}
N 2350 910 2350 980 {}
N 2310 880 2270 880 {}
C {lab_pin.sym} 2270 880 0 0 {name=l34 sig_type=std_logic lab=n1a}
N 2350 880 2360 880 {}
N 2360 880 2360 940 {}
C {lab_pin.sym} 2360 940 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3110 880 0 1 {name=M2b model=sg13_lv_nmos spiceprefix=X w=144u l=0.5u ng=24 m=1}
T {Matched pair} 3080 825 0 1 0.2 0.2 {}
N 3090 910 3090 980 {}
N 3130 880 3170 880 {}
C {lab_pin.sym} 3170 880 0 1 {name=l36 sig_type=std_logic lab=n1b}
N 3090 880 3080 880 {}
N 3080 880 3080 940 {}
C {lab_pin.sym} 3080 940 0 0 {name=l37 sig_type=std_logic lab=vss}
N 2350 980 2720 980 {}
N 2720 980 3090 980 {}
C {lab_wire.sym} 2600 980 0 0 {name=l38 sig_type=std_logic lab=vs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1080 0 0 {name=Mt2 model=sg13_lv_nmos spiceprefix=X w=300u l=0.5u ng=60 m=1}
T {15 times Mbn2, 320 uA tail with
a 0.12 V Vdsat, saturated at
ss_cold too} 2745 1000 0 0 0.2 0.2 {}
N 2720 1050 2720 980 {}
N 2720 1110 2720 1200 {}
N 2720 1080 2730 1080 {}
N 2730 1080 2730 1200 {}
N 2680 1080 2640 1080 {}
C {lab_pin.sym} 2640 1080 0 0 {name=l39 sig_type=std_logic lab=vbt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3430 100 0 0 {name=M4a model=sg13_lv_pmos spiceprefix=X w=53u l=0.2u ng=10 m=1}
T {gm4 sets the damping
conductance} 3470 150 0 0 0.2 0.2 {}
N 3450 70 3450 0 {}
N 3450 100 3460 100 {}
N 3460 100 3460 0 {}
N 3410 100 3370 100 {}
C {lab_pin.sym} 3370 100 0 0 {name=l40 sig_type=std_logic lab=n2a}
N 3450 130 3450 330 {}
N 3450 330 3450 560 {}
N 3450 560 3450 1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4210 100 0 1 {name=M4b model=sg13_lv_pmos spiceprefix=X w=53u l=0.2u ng=10 m=1}
T {Matched} 4125 150 0 0 0.2 0.2 {}
N 4190 70 4190 0 {}
N 4190 100 4180 100 {}
N 4180 100 4180 0 {}
N 4230 100 4270 100 {}
C {lab_pin.sym} 4270 100 0 1 {name=l41 sig_type=std_logic lab=n2b}
N 4190 130 4190 470 {}
N 4190 470 4190 660 {}
N 4190 660 4190 1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3710 400 2 0 {name=Mr4p model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
T {PMOS half, the DFC outputs
sit near mid-rail} 3470 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3930 400 0 0 {name=Mr4n model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
T {Clears the DFC outputs and
Cm2, so no hold remembers
the last one} 3850 490 0 0 0.2 0.2 {}
N 3690 370 3690 330 {}
N 3950 370 3950 330 {}
N 3450 330 3690 330 {}
N 3690 330 3950 330 {}
N 3690 430 3690 470 {}
N 3950 430 3950 470 {}
N 3690 470 3950 470 {}
N 3950 470 4190 470 {}
N 3730 400 3760 400 {}
C {lab_pin.sym} 3760 400 0 1 {name=l42 sig_type=std_logic lab=rst_b}
N 3910 400 3880 400 {}
C {lab_pin.sym} 3880 400 0 0 {name=l43 sig_type=std_logic lab=rst}
N 3690 400 3680 400 {}
N 3680 400 3680 350 {}
C {lab_pin.sym} 3680 350 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 3950 400 3960 400 {}
N 3960 400 3960 450 {}
C {lab_pin.sym} 3960 450 0 1 {name=l45 sig_type=std_logic lab=vss}
N 3450 560 3580 560 {}
C {sg13g2_pr/cap_cmim.sym} 3580 590 0 1 {name=Cm2a model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
T {1 pF, puts the DFC corner
near 10 MHz} 3600 625 0 0 0.2 0.2 {}
N 3580 620 3580 660 {}
C {lab_pin.sym} 3580 660 0 0 {name=l46 sig_type=std_logic lab=n2a}
N 4190 660 4060 660 {}
C {sg13g2_pr/cap_cmim.sym} 4060 690 0 0 {name=Cm2b model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
T {1 pF} 4110 730 0 0 0.2 0.2 {}
N 4060 720 4060 760 {}
C {lab_pin.sym} 4060 760 0 1 {name=l47 sig_type=std_logic lab=n2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 1080 0 0 {name=M4da model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
T {Diode half of the load} 3465 960 0 0 0.2 0.2 {}
N 3450 1000 3450 1050 {}
N 3450 1110 3450 1200 {}
N 3450 1080 3460 1080 {}
N 3460 1080 3460 1200 {}
N 3410 1080 3400 1080 {}
N 3400 1080 3400 1000 {}
N 3400 1000 3450 1000 {}
N 3450 1000 3710 1000 {}
C {lab_wire.sym} 3600 1000 0 0 {name=l48 sig_type=std_logic lab=nda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3730 1080 0 1 {name=M4xa model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
T {Cross-coupled half keeps
the differential load small} 3690 1125 0 1 0.2 0.2 {}
N 3710 1050 3710 1000 {}
N 3710 1110 3710 1200 {}
N 3710 1080 3700 1080 {}
N 3700 1080 3700 1200 {}
N 3750 1080 3770 1080 {}
C {lab_pin.sym} 3770 1080 0 1 {name=l49 sig_type=std_logic lab=ndb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3910 1080 0 0 {name=M4xb model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
T {Cross-coupled half} 3950 1125 0 0 0.2 0.2 {}
N 3930 1050 3930 1000 {}
N 3930 1000 4190 1000 {}
N 3930 1110 3930 1200 {}
N 3930 1080 3940 1080 {}
N 3940 1080 3940 1200 {}
N 3890 1080 3870 1080 {}
C {lab_pin.sym} 3870 1080 0 0 {name=l50 sig_type=std_logic lab=nda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4210 1080 0 1 {name=M4db model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
T {Diode half of the load} 4030 960 0 0 0.2 0.2 {}
N 4190 1000 4190 1050 {}
N 4190 1110 4190 1200 {}
N 4190 1080 4180 1080 {}
N 4180 1080 4180 1200 {}
N 4230 1080 4240 1080 {}
N 4240 1080 4240 1000 {}
N 4190 1000 4240 1000 {}
C {lab_wire.sym} 4100 1000 0 0 {name=l51 sig_type=std_logic lab=ndb}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 100 0 0 {name=M3a model=sg13_lv_pmos spiceprefix=X w=106u l=0.2u ng=20 m=1}
T {Twice a load half, 170 uA
at gm/Id near 16} 5095 150 0 0 0.2 0.2 {}
N 5080 70 5080 0 {}
N 5080 100 5090 100 {}
N 5090 100 5090 0 {}
N 5040 100 5000 100 {}
C {lab_pin.sym} 5000 100 0 0 {name=l52 sig_type=std_logic lab=n2a}
N 5080 130 5080 500 {}
N 5080 500 5080 1050 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 100 0 1 {name=M3b model=sg13_lv_pmos spiceprefix=X w=106u l=0.2u ng=20 m=1}
T {Matched driver} 5370 150 0 0 0.2 0.2 {}
N 5480 70 5480 0 {}
N 5480 100 5470 100 {}
N 5470 100 5470 0 {}
N 5520 100 5560 100 {}
C {lab_pin.sym} 5560 100 0 1 {name=l53 sig_type=std_logic lab=n2b}
N 5480 130 5480 500 {}
N 5480 500 5480 1050 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1080 0 1 {name=M3sa model=sg13_lv_nmos spiceprefix=X w=10.7u l=1u ng=4 m=1}
T {Static sink on the CMFB, long
for output resistance, narrowed by
the push-pull sink's resting share} 5095 945 0 0 0.2 0.2 {}
N 5080 1110 5080 1200 {}
N 5080 1080 5070 1080 {}
N 5070 1080 5070 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 1080 0 0 {name=M3sb model=sg13_lv_nmos spiceprefix=X w=10.7u l=1u ng=4 m=1}
T {Matched sink} 5390 960 0 0 0.2 0.2 {}
N 5480 1110 5480 1200 {}
N 5480 1080 5490 1080 {}
N 5490 1080 5490 1200 {}
N 5120 1080 5440 1080 {}
C {lab_wire.sym} 5320 1080 0 0 {name=l54 sig_type=std_logic lab=vcmfb}
N 5080 500 4980 500 {}
N 4980 500 4830 500 {}
N 4830 500 4660 500 {}
C {lab_wire.sym} 5060 500 0 0 {name=l55 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 4980 530 0 1 {name=Cw8 model=cparasitic spiceprefix=X C=30f lvs_ignore=open}
T {Estimated wire load} 4900 470 0 0 0.2 0.2 {}
N 4980 560 4980 580 {}
C {lab_pin.sym} 4980 580 0 0 {name=l56 sig_type=std_logic lab=vss}
N 4830 500 4830 600 {}
C {sg13g2_pr/cap_cmim.sym} 4830 630 0 0 {name=Cm1b model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
T {3 pF} 4940 620 0 0 0.2 0.2 {}
N 4830 660 4830 700 {}
C {lab_pin.sym} 4830 680 0 1 {name=l57 sig_type=std_logic lab=n1bz}
C {sg13g2_pr/rppd.sym} 4830 730 0 1 {name=Rzb model=rppd spiceprefix=X w=1u l=1.54u m=1 b=0 body=vss}
T {Matched nulling resistor} 4880 790 0 0 0.2 0.2 {}
N 4830 760 4830 790 {}
C {lab_pin.sym} 4830 790 0 1 {name=l58 sig_type=std_logic lab=n1b}
C {sg13g2_pr/cap_cmim.sym} 4660 530 0 0 {name=Cob model=cap_cmim spiceprefix=X w=48.2u l=48.2u m=1}
T {3.5 pF} 4700 600 0 0 0.2 0.2 {}
N 4660 560 4660 580 {}
C {lab_pin.sym} 4660 580 0 1 {name=l59 sig_type=std_logic lab=vss}
N 5480 500 5580 500 {}
N 5580 500 5730 500 {}
N 5730 500 5900 500 {}
N 5900 500 6200 500 {}
C {lab_wire.sym} 5540 500 0 0 {name=l60 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 5580 530 0 0 {name=Cw7 model=cparasitic spiceprefix=X C=30f lvs_ignore=open}
T {Estimated wire load} 5540 470 0 0 0.2 0.2 {}
N 5580 560 5580 580 {}
C {lab_pin.sym} 5580 580 0 1 {name=l61 sig_type=std_logic lab=vss}
N 5730 500 5730 600 {}
C {sg13g2_pr/cap_cmim.sym} 5730 630 0 1 {name=Cm1a model=cap_cmim spiceprefix=X w=44.7u l=44.7u m=1}
T {3 pF crossed Miller capacitor,
unity-gain frequency near
54 MHz for the noise} 5870 660 0 0 0.2 0.2 {}
N 5730 660 5730 700 {}
C {lab_pin.sym} 5730 680 0 0 {name=l62 sig_type=std_logic lab=n1az}
C {sg13g2_pr/rppd.sym} 5730 730 0 0 {name=Rza model=rppd spiceprefix=X w=1u l=1.54u m=1 b=0 body=vss}
T {470 Ohm moves the feedforward
zero of Cm1 into the left
half-plane} 5745 800 0 0 0.2 0.2 {}
N 5730 760 5730 790 {}
C {lab_pin.sym} 5730 790 0 0 {name=l63 sig_type=std_logic lab=n1a}
C {sg13g2_pr/cap_cmim.sym} 5900 530 0 1 {name=Coa model=cap_cmim spiceprefix=X w=48.2u l=48.2u m=1}
T {3.5 pF output capacitor lowers
the second- and third-stage
noise} 5915 565 0 0 0.2 0.2 {}
N 5900 560 5900 580 {}
C {lab_pin.sym} 5900 580 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 100 0 0 {name=M3ra model=sg13_lv_pmos spiceprefix=X w=5.3u l=0.2u ng=1 m=1}
T {One finger of M3a, so the
sink-gate reference follows
the third-stage current at
every corner} 5810 200 0 0 0.2 0.2 {}
N 5800 70 5800 0 {}
N 5800 100 5810 100 {}
N 5810 100 5810 0 {}
N 5760 100 5720 100 {}
C {lab_pin.sym} 5720 100 0 0 {name=l65 sig_type=std_logic lab=n2a}
N 5800 130 5800 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6060 100 0 1 {name=M3rb model=sg13_lv_pmos spiceprefix=X w=5.3u l=0.2u ng=1 m=1}
T {One finger of M3b, the two
cancel the differential signal} 6050 200 0 0 0.2 0.2 {}
N 6040 70 6040 0 {}
N 6040 100 6030 100 {}
N 6030 100 6030 0 {}
N 6080 100 6120 100 {}
C {lab_pin.sym} 6120 100 0 1 {name=l66 sig_type=std_logic lab=n2b}
N 6040 130 6040 180 {}
N 5800 180 6040 180 {}
N 6040 180 7400 180 {}
C {sg13g2_pr/cap_cmim.sym} 6600 330 0 0 {name=Cpa model=cap_cmim spiceprefix=X w=16u l=16u m=1}
T {0.4 pF against a few fF of
gate, so the push-pull gate
follows n2a almost fully} 6620 220 0 0 0.2 0.2 {}
N 6600 300 6600 260 {}
C {lab_pin.sym} 6600 260 0 0 {name=l67 sig_type=std_logic lab=n2a}
N 6600 360 6600 530 {}
N 6600 530 6600 740 {}
N 6600 740 6600 1080 {}
C {lab_wire.sym} 6600 960 0 0 {name=l68 sig_type=std_logic lab=gpa}
C {sg13g2_pr/sg13_lv_pmos.sym} 6680 600 2 0 {name=Mrppa model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
N 6700 600 6710 600 {}
C {lab_pin.sym} 6710 600 0 1 {name=l69 sig_type=std_logic lab=rst_b}
N 6660 600 6640 600 {}
C {lab_pin.sym} 6640 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6860 600 0 0 {name=Mrpna model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {Sets the gate to the stiff sink-
gate reference in sampling, so
each hold starts at the sinks' bias} 6620 410 0 0 0.2 0.2 {}
N 6840 600 6830 600 {}
C {lab_pin.sym} 6830 600 0 0 {name=l71 sig_type=std_logic lab=rst}
N 6880 600 6890 600 {}
C {lab_pin.sym} 6890 600 0 1 {name=l72 sig_type=std_logic lab=vss}
N 6660 570 6660 530 {}
N 6880 570 6880 530 {}
N 6600 530 6660 530 {}
N 6660 530 6880 530 {}
N 6660 630 6660 670 {}
N 6880 630 6880 670 {}
N 6660 670 6880 670 {}
N 6880 670 6950 670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6860 800 0 0 {name=Mlpa model=sg13_lv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
T {Off at Vgs = 0, its leakage
holds the gate near ib_cmfb
while the clocks stop} 6620 860 0 0 0.2 0.2 {}
N 6880 770 6880 740 {}
N 6600 740 6880 740 {}
N 6840 800 6820 800 {}
N 6820 800 6820 850 {}
N 6820 850 6880 850 {}
N 6880 830 6880 850 {}
N 6880 850 6950 850 {}
N 6880 800 6890 800 {}
C {lab_pin.sym} 6890 800 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 1080 0 0 {name=Mpa model=sg13_lv_nmos spiceprefix=X w=1u l=0.43u ng=1 m=1}
T {Push-pull sink of outn, a trickle
at rest and several times a static
sink when n2a rises in a slew} 6600 1110 0 0 0.2 0.2 {}
N 6600 1080 6700 1080 {}
N 6740 1050 6740 1000 {}
C {lab_pin.sym} 6740 1000 0 1 {name=l74 sig_type=std_logic lab=outn}
N 6740 1110 6740 1200 {}
N 6740 1080 6750 1080 {}
N 6750 1080 6750 1200 {}
N 6950 670 6950 850 {}
N 6950 850 6950 900 {}
C {lab_pin.sym} 6950 900 0 0 {name=l75 sig_type=std_logic lab=ib_cmfb}
C {sg13g2_pr/cap_cmim.sym} 7300 330 0 1 {name=Cpb model=cap_cmim spiceprefix=X w=16u l=16u m=1}
T {Matched coupling capacitor} 7120 220 0 0 0.2 0.2 {}
N 7300 300 7300 260 {}
C {lab_pin.sym} 7300 260 0 1 {name=l76 sig_type=std_logic lab=n2b}
N 7300 360 7300 530 {}
N 7300 530 7300 740 {}
N 7300 740 7300 1080 {}
C {lab_wire.sym} 7300 960 0 1 {name=l77 sig_type=std_logic lab=gpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 7220 600 2 1 {name=Mrppb model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
N 7200 600 7190 600 {}
C {lab_pin.sym} 7190 600 0 0 {name=l78 sig_type=std_logic lab=rst_b}
N 7240 600 7260 600 {}
C {lab_pin.sym} 7260 600 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7040 600 0 1 {name=Mrpnb model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {Matched reset} 7030 410 0 0 0.2 0.2 {}
N 7060 600 7070 600 {}
C {lab_pin.sym} 7070 600 0 1 {name=l80 sig_type=std_logic lab=rst}
N 7020 600 7010 600 {}
C {lab_pin.sym} 7010 600 0 0 {name=l81 sig_type=std_logic lab=vss}
N 7240 570 7240 530 {}
N 7020 570 7020 530 {}
N 7300 530 7240 530 {}
N 7240 530 7020 530 {}
N 7240 630 7240 670 {}
N 7020 630 7020 670 {}
N 7240 670 7020 670 {}
N 7020 670 6950 670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7040 800 0 1 {name=Mlpb model=sg13_lv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
T {Matched leak} 7060 860 0 0 0.2 0.2 {}
N 7020 770 7020 740 {}
N 7300 740 7020 740 {}
N 7060 800 7080 800 {}
N 7080 800 7080 850 {}
N 7080 850 7020 850 {}
N 7020 830 7020 850 {}
N 7020 850 6950 850 {}
N 7020 800 7010 800 {}
C {lab_pin.sym} 7010 800 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7180 1080 0 1 {name=Mpb model=sg13_lv_nmos spiceprefix=X w=1u l=0.43u ng=1 m=1}
T {Push-pull sink of outp} 7060 1110 0 0 0.2 0.2 {}
N 7300 1080 7200 1080 {}
N 7160 1050 7160 1000 {}
C {lab_pin.sym} 7160 1000 0 0 {name=l83 sig_type=std_logic lab=outp}
N 7160 1110 7160 1200 {}
N 7160 1080 7150 1080 {}
N 7150 1080 7150 1200 {}
