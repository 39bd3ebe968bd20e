v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -980 0 0 0.4 0.4 {}
T {Refresh switches, sampling phase} 340 -720 0 0 0.3 0.3 {}
T {Refresh capacitors} 640 -720 0 0 0.3 0.3 {}
T {Exchange switches, hold phase} 860 -720 0 0 0.3 0.3 {}
T {Sense capacitors} 1240 -720 0 0 0.3 0.3 {}
T {Sink-gate reference} 0 700 0 0 0.3 0.3 {}
C {ipin.sym} 0 -880 0 0 {name=p8 lab=p1}
C {ipin.sym} 0 -850 0 0 {name=p9 lab=p1b}
C {ipin.sym} 0 -820 0 0 {name=p10 lab=p2}
C {ipin.sym} 0 -790 0 0 {name=p11 lab=p2b}
C {iopin.sym} 0 -740 0 1 {name=p1 lab=vdd}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=outp}
N 0 -640 1300 -640 {}
N 1300 -640 1300 -380 {}
N 1300 -380 1300 -130 {}
C {ipin.sym} 0 0 0 0 {name=p6 lab=vcm}
N 0 0 120 0 {}
N 120 -380 120 0 {}
N 120 0 120 380 {}
C {ipin.sym} 0 640 0 0 {name=p4 lab=outn}
N 0 640 1300 640 {}
N 1300 640 1300 380 {}
N 1300 380 1300 130 {}
T {M1n: small and long, for low injection
and a low threshold at mid-rail. M1p: PMOS half} 340 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -450 2 0 {name=M1p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -450 0 0 {name=M1n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 340 -480 340 -520 {}
N 340 -520 580 -520 {}
N 580 -520 580 -480 {}
N 340 -420 340 -380 {}
N 340 -380 580 -380 {}
N 580 -380 580 -420 {}
N 120 -380 340 -380 {}
N 380 -450 410 -450 {}
C {lab_pin.sym} 410 -450 0 1 {name=l1 sig_type=std_logic lab=p1b}
N 510 -450 540 -450 {}
C {lab_pin.sym} 510 -450 0 0 {name=l2 sig_type=std_logic lab=p1}
N 340 -450 330 -450 {}
N 330 -450 330 -500 {}
C {lab_pin.sym} 330 -500 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 580 -450 590 -450 {}
N 590 -450 590 -400 {}
C {lab_pin.sym} 590 -400 0 1 {name=l4 sig_type=std_logic lab=vss}
N 580 -520 700 -520 {}
N 700 -520 860 -520 {}
C {lab_wire.sym} 650 -520 0 0 {name=l5 sig_type=std_logic lab=rtp}
C {sg13g2_pr/cap_cmim.sym} 700 -330 0 0 {name=Crp model=cap_cmim spiceprefix=X w=9.9u l=9.9u m=1}
T {150 fF, removes 0.43 of the
common-mode error per hold} 800 -350 0 0 0.2 0.2 {}
N 700 -520 700 -360 {}
N 700 -300 700 -270 {}
T {M5n joins the refresh capacitor to the output.
M5p: PMOS half, the output swings 0.35 V to 0.85 V} 860 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -450 2 0 {name=M5p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -450 0 0 {name=M5n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 860 -480 860 -520 {}
N 860 -520 1100 -520 {}
N 1100 -520 1100 -480 {}
N 860 -420 860 -380 {}
N 860 -380 1100 -380 {}
N 1100 -380 1100 -420 {}
N 1100 -380 1300 -380 {}
N 900 -450 930 -450 {}
C {lab_pin.sym} 930 -450 0 1 {name=l6 sig_type=std_logic lab=p2b}
N 1030 -450 1060 -450 {}
C {lab_pin.sym} 1030 -450 0 0 {name=l7 sig_type=std_logic lab=p2}
N 860 -450 850 -450 {}
N 850 -450 850 -500 {}
C {lab_pin.sym} 850 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 1100 -450 1110 -450 {}
N 1110 -450 1110 -400 {}
C {lab_pin.sym} 1110 -400 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 2 0 {name=M2p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M2n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 340 -230 340 -270 {}
N 340 -270 580 -270 {}
N 580 -270 580 -230 {}
N 340 -170 340 -130 {}
N 340 -130 580 -130 {}
N 580 -130 580 -170 {}
N 280 -130 340 -130 {}
C {lab_pin.sym} 280 -130 0 0 {name=l10 sig_type=std_logic lab=ib_cmfb}
N 380 -200 410 -200 {}
C {lab_pin.sym} 410 -200 0 1 {name=l11 sig_type=std_logic lab=p1b}
N 510 -200 540 -200 {}
C {lab_pin.sym} 510 -200 0 0 {name=l12 sig_type=std_logic lab=p1}
N 340 -200 330 -200 {}
N 330 -200 330 -250 {}
C {lab_pin.sym} 330 -250 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 580 -200 590 -200 {}
N 590 -200 590 -150 {}
C {lab_pin.sym} 590 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
N 580 -270 700 -270 {}
N 700 -270 860 -270 {}
C {lab_wire.sym} 650 -270 0 0 {name=l15 sig_type=std_logic lab=rbp}
T {M2n charges the lower plate to the reference.
M2p: PMOS half} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 2 0 {name=M6p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=M6n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 860 -230 860 -270 {}
N 860 -270 1100 -270 {}
N 1100 -270 1100 -230 {}
N 860 -170 860 -130 {}
N 860 -130 1100 -130 {}
N 1100 -130 1100 -170 {}
N 1100 -130 1200 -130 {}
N 1200 -130 1200 0 {}
N 900 -200 930 -200 {}
C {lab_pin.sym} 930 -200 0 1 {name=l16 sig_type=std_logic lab=p2b}
N 1030 -200 1060 -200 {}
C {lab_pin.sym} 1030 -200 0 0 {name=l17 sig_type=std_logic lab=p2}
N 860 -200 850 -200 {}
N 850 -200 850 -250 {}
C {lab_pin.sym} 850 -250 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 1100 -200 1110 -200 {}
N 1110 -200 1110 -150 {}
C {lab_pin.sym} 1110 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
T {M6n joins it to vcmfb.
M6p: PMOS half} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 1 {name=Ccp model=cap_cmim spiceprefix=X w=11.5u l=11.5u m=1}
T {200 fF, with the sink gates gives
0.78 of the output common mode on vcmfb} 1320 -170 0 0 0.2 0.2 {}
N 1300 -70 1300 0 {}
N 1200 0 1300 0 {}
N 1300 0 1760 0 {}
N 1760 0 1900 0 {}
C {lab_wire.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=vcmfb}
C {opin.sym} 1900 0 0 0 {name=p5 lab=vcmfb}
N 1300 0 1300 70 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 2 0 {name=Ccn model=cap_cmim spiceprefix=X w=11.5u l=11.5u m=1}
T {Matched to Ccp} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 60 0 0 {name=Cw2 model=cparasitic spiceprefix=X C=10f lvs_ignore=open}
T {Estimated wire load} 1780 100 0 0 0.2 0.2 {}
N 1760 0 1760 30 {}
N 1760 90 1760 860 {}
T {M4n matched to M2n, M4p to M2p} 340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 1 {name=M4p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 2 1 {name=M4n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 340 230 340 270 {}
N 340 270 580 270 {}
N 580 270 580 230 {}
N 340 170 340 130 {}
N 340 130 580 130 {}
N 580 130 580 170 {}
N 280 130 340 130 {}
C {lab_pin.sym} 280 130 0 0 {name=l21 sig_type=std_logic lab=ib_cmfb}
N 380 200 410 200 {}
C {lab_pin.sym} 410 200 0 1 {name=l22 sig_type=std_logic lab=p1b}
N 510 200 540 200 {}
C {lab_pin.sym} 510 200 0 0 {name=l23 sig_type=std_logic lab=p1}
N 340 200 330 200 {}
N 330 200 330 250 {}
C {lab_pin.sym} 330 250 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 580 200 590 200 {}
N 590 200 590 150 {}
C {lab_pin.sym} 590 150 0 1 {name=l25 sig_type=std_logic lab=vss}
N 580 270 700 270 {}
N 700 270 860 270 {}
C {lab_wire.sym} 650 270 0 0 {name=l26 sig_type=std_logic lab=rbn}
C {sg13g2_pr/cap_cmim.sym} 700 330 2 1 {name=Crn model=cap_cmim spiceprefix=X w=9.9u l=9.9u m=1}
T {Matched to Crp} 800 325 0 0 0.2 0.2 {}
N 700 300 700 270 {}
N 700 360 700 520 {}
T {M8n matched to M6n, M8p to M6p} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 1 {name=M8p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 2 1 {name=M8n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 860 230 860 270 {}
N 860 270 1100 270 {}
N 1100 270 1100 230 {}
N 860 170 860 130 {}
N 860 130 1100 130 {}
N 1100 130 1100 170 {}
N 1100 130 1200 130 {}
N 1200 130 1200 0 {}
N 900 200 930 200 {}
C {lab_pin.sym} 930 200 0 1 {name=l27 sig_type=std_logic lab=p2b}
N 1030 200 1060 200 {}
C {lab_pin.sym} 1030 200 0 0 {name=l28 sig_type=std_logic lab=p2}
N 860 200 850 200 {}
N 850 200 850 250 {}
C {lab_pin.sym} 850 250 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1100 200 1110 200 {}
N 1110 200 1110 150 {}
C {lab_pin.sym} 1110 150 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 450 0 1 {name=M3p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 450 2 1 {name=M3n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 340 480 340 520 {}
N 340 520 580 520 {}
N 580 520 580 480 {}
N 340 420 340 380 {}
N 340 380 580 380 {}
N 580 380 580 420 {}
N 120 380 340 380 {}
N 380 450 410 450 {}
C {lab_pin.sym} 410 450 0 1 {name=l31 sig_type=std_logic lab=p1b}
N 510 450 540 450 {}
C {lab_pin.sym} 510 450 0 0 {name=l32 sig_type=std_logic lab=p1}
N 340 450 330 450 {}
N 330 450 330 500 {}
C {lab_pin.sym} 330 500 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 580 450 590 450 {}
N 590 450 590 400 {}
C {lab_pin.sym} 590 400 0 1 {name=l34 sig_type=std_logic lab=vss}
N 580 520 700 520 {}
N 700 520 860 520 {}
C {lab_wire.sym} 650 520 0 0 {name=l35 sig_type=std_logic lab=rtn}
T {M3n matched to M1n, M3p to M1p} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 450 0 1 {name=M7p model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 450 2 1 {name=M7n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
N 860 480 860 520 {}
N 860 520 1100 520 {}
N 1100 520 1100 480 {}
N 860 420 860 380 {}
N 860 380 1100 380 {}
N 1100 380 1100 420 {}
N 1100 380 1300 380 {}
N 900 450 930 450 {}
C {lab_pin.sym} 930 450 0 1 {name=l36 sig_type=std_logic lab=p2b}
N 1030 450 1060 450 {}
C {lab_pin.sym} 1030 450 0 0 {name=l37 sig_type=std_logic lab=p2}
N 860 450 850 450 {}
N 850 450 850 500 {}
C {lab_pin.sym} 850 500 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 1100 450 1110 450 {}
N 1110 450 1110 400 {}
C {lab_pin.sym} 1110 400 0 1 {name=l39 sig_type=std_logic lab=vss}
T {M7n matched to M5n, M7p to M5p} 860 560 0 0 0.2 0.2 {}
C {ipin.sym} 0 740 0 0 {name=p7 lab=ib_cmfb}
N 0 740 160 740 {}
N 160 740 260 740 {}
N 260 740 320 740 {}
N 320 740 320 750 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=Mref model=sg13_lv_nmos spiceprefix=X w=1.35u l=1u ng=1 m=1}
N 280 780 260 780 {}
N 260 780 260 740 {}
N 320 810 320 860 {}
N 320 780 330 780 {}
N 330 780 330 860 {}
T {Same 1 um length as the third-stage sinks. The OTA's
replica gives a tenth of a sink's current, and the sinks
sit at 0.6 V against this diode's 0.45 V, so 1.35 um
puts the output common mode at 0.6 V at tt} 420 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 780 0 0 {name=Cw1 model=cparasitic spiceprefix=X C=5f lvs_ignore=open}
T {Estimated wire load} 40 820 0 0 0.2 0.2 {}
N 160 740 160 750 {}
N 160 810 160 860 {}
C {iopin.sym} 0 860 0 1 {name=p2 lab=vss}
N 0 860 160 860 {}
N 160 860 320 860 {}
N 320 860 330 860 {}
N 330 860 1760 860 {}
