v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock buffers} 0 -380 0 0 0.4 0.4 {}
T {Phase 1} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -150 0 1 {name=p1 lab=vdd}
N 0 -150 1310 -150 {}
N 100 150 1600 150 {}
C {lab_pin.sym} 100 150 0 0 {name=l1 sig_type=std_logic lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=phi1}
N 0 0 180 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=Min1p model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=Min1n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 180 -60 180 0 {}
N 180 0 180 60 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 -90 220 -150 {}
N 220 -60 230 -60 {}
N 230 -60 230 -150 {}
N 220 90 220 150 {}
N 220 60 230 60 {}
N 230 60 230 150 {}
T {Twice the NMOS for a
threshold near mid-supply} 300 -90 0 0 0.2 0.2 {}
T {Small input load on the
100 Ohm phase source} 300 40 0 0 0.2 0.2 {}
N 220 0 540 0 {}
C {lab_wire.sym} 480 0 0 0 {name=l2 sig_type=std_logic lab=phi1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=Mdelay1p model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=Mdelay1n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 540 -60 540 0 {}
N 540 0 540 60 {}
N 580 -30 580 0 {}
N 580 0 580 30 {}
N 580 -90 580 -150 {}
N 580 -60 590 -60 {}
N 590 -60 590 -150 {}
N 580 90 580 150 {}
N 580 60 590 60 {}
N 590 60 590 150 {}
T {Same ratio as the
input stage} 660 -90 0 0 0.2 0.2 {}
T {Extra inversion of
the true branch} 660 40 0 0 0.2 0.2 {}
N 580 0 900 0 {}
C {lab_wire.sym} 840 0 0 0 {name=l3 sig_type=std_logic lab=phi1_true}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -60 0 0 {name=Mprep1p model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=Mprep1n model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 900 -60 900 0 {}
N 900 0 900 60 {}
N 940 -30 940 0 {}
N 940 0 940 30 {}
N 940 -90 940 -150 {}
N 940 -60 950 -60 {}
N 950 -60 950 -150 {}
N 940 90 940 150 {}
N 940 60 950 60 {}
N 950 60 950 150 {}
T {Twice the NMOS for
equal edges} 1020 -90 0 0 0.2 0.2 {}
T {Pre-driver at a quarter
of the driver} 1020 40 0 0 0.2 0.2 {}
N 940 0 1260 0 {}
C {lab_wire.sym} 1200 0 0 0 {name=l4 sig_type=std_logic lab=p1_pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=Mdrivep1p model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=Mdrivep1n model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1}
N 1260 -60 1260 0 {}
N 1260 0 1260 60 {}
N 1300 -30 1300 0 {}
N 1300 0 1300 30 {}
N 1300 -90 1300 -150 {}
N 1300 -60 1310 -60 {}
N 1310 -60 1310 -150 {}
N 1300 90 1300 150 {}
N 1300 60 1310 60 {}
N 1310 60 1310 150 {}
T {Twice the NMOS for
equal edges} 1380 -90 0 0 0.2 0.2 {}
T {0.28 pF of TG and reset
gates within 190 ps at ss} 1380 40 0 0 0.2 0.2 {}
N 1300 0 1600 0 {}
N 1600 0 1900 0 {}
C {opin.sym} 1900 0 0 0 {name=p6 lab=p1}
C {sg13g2_pr/cap_cpara.sym} 1600 60 0 0 {name=Cwp1 model=cparasitic spiceprefix=X C=5f}
N 1600 0 1600 30 {}
N 1600 90 1600 150 {}
T {Estimated clock line
across both sides} 1680 40 0 0 0.2 0.2 {}
N 380 250 1310 250 {}
C {lab_pin.sym} 380 250 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 380 550 1600 550 {}
C {lab_pin.sym} 380 550 0 0 {name=l6 sig_type=std_logic lab=vss}
N 380 330 460 330 {}
C {lab_pin.sym} 380 330 0 0 {name=l7 sig_type=std_logic lab=phi1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 1 {name=Mpass1n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 400 2 1 {name=Mpass1p model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 460 370 460 330 {}
N 460 330 700 330 {}
N 700 330 700 370 {}
N 460 430 460 470 {}
N 460 470 700 470 {}
N 700 470 700 430 {}
N 500 400 530 400 {}
C {lab_pin.sym} 530 400 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 630 400 660 400 {}
C {lab_pin.sym} 630 400 0 0 {name=l9 sig_type=std_logic lab=vss}
N 460 400 450 400 {}
N 450 400 450 550 {}
N 700 400 710 400 {}
N 710 400 710 250 {}
T {Always-on pass gate, same delay as
the extra inversion, with its PMOS half} 470 480 0 0 0.2 0.2 {}
N 700 470 880 470 {}
N 880 470 880 400 {}
N 880 400 900 400 {}
C {lab_wire.sym} 820 470 0 0 {name=l10 sig_type=std_logic lab=phi1_pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 340 0 0 {name=Mprep1bp model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 460 0 0 {name=Mprep1bn model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 900 340 900 400 {}
N 900 400 900 460 {}
N 940 370 940 400 {}
N 940 400 940 430 {}
N 940 310 940 250 {}
N 940 340 950 340 {}
N 950 340 950 250 {}
N 940 490 940 550 {}
N 940 460 950 460 {}
N 950 460 950 550 {}
T {Twice the NMOS for
equal edges} 1020 310 0 0 0.2 0.2 {}
T {Same as the p1 pre-driver to
keep the branches matched} 1020 440 0 0 0.2 0.2 {}
N 940 400 1260 400 {}
C {lab_wire.sym} 1200 400 0 0 {name=l11 sig_type=std_logic lab=p1b_pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 340 0 0 {name=Mdrivep1bp model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 460 0 0 {name=Mdrivep1bn model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1}
N 1260 340 1260 400 {}
N 1260 400 1260 460 {}
N 1300 370 1300 400 {}
N 1300 400 1300 430 {}
N 1300 310 1300 250 {}
N 1300 340 1310 340 {}
N 1310 340 1310 250 {}
N 1300 490 1300 550 {}
N 1300 460 1310 460 {}
N 1310 460 1310 550 {}
T {Twice the NMOS for
equal edges} 1380 310 0 0 0.2 0.2 {}
T {Same as the p1 driver, its PMOS
gate load is a little larger} 1380 440 0 0 0.2 0.2 {}
N 1300 400 1600 400 {}
N 1600 400 1900 400 {}
C {opin.sym} 1900 400 0 0 {name=p7 lab=p1b}
C {sg13g2_pr/cap_cpara.sym} 1600 460 0 0 {name=Cwp1b model=cparasitic spiceprefix=X C=5f}
N 1600 400 1600 430 {}
N 1600 490 1600 550 {}
T {Estimated clock line
across both sides} 1680 440 0 0 0.2 0.2 {}
T {Phase 1a} 0 610 0 0 0.3 0.3 {}
N 100 700 1310 700 {}
C {lab_pin.sym} 100 700 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 100 1000 1600 1000 {}
C {lab_pin.sym} 100 1000 0 0 {name=l13 sig_type=std_logic lab=vss}
C {ipin.sym} 0 850 0 0 {name=p4 lab=phi1a}
N 0 850 180 850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 790 0 0 {name=Min1ap model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 910 0 0 {name=Min1an model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 180 790 180 850 {}
N 180 850 180 910 {}
N 220 820 220 850 {}
N 220 850 220 880 {}
N 220 760 220 700 {}
N 220 790 230 790 {}
N 230 790 230 700 {}
N 220 940 220 1000 {}
N 220 910 230 910 {}
N 230 910 230 1000 {}
T {Twice the NMOS for a
threshold near mid-supply} 300 760 0 0 0.2 0.2 {}
T {Small input load on the
100 Ohm phase source} 300 890 0 0 0.2 0.2 {}
N 220 850 1260 850 {}
C {lab_wire.sym} 1200 850 0 0 {name=l14 sig_type=std_logic lab=phi1a_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 790 0 0 {name=Mdrivep1ap model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 910 0 0 {name=Mdrivep1an model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1260 790 1260 850 {}
N 1260 850 1260 910 {}
N 1300 820 1300 850 {}
N 1300 850 1300 880 {}
N 1300 760 1300 700 {}
N 1300 790 1310 790 {}
N 1310 790 1310 700 {}
N 1300 940 1300 1000 {}
N 1300 910 1310 910 {}
N 1310 910 1310 1000 {}
T {Twice the NMOS for
equal edges} 1380 760 0 0 0.2 0.2 {}
T {Two top-plate switch
gates, about 20 fF} 1380 890 0 0 0.2 0.2 {}
N 1300 850 1600 850 {}
N 1600 850 1900 850 {}
C {opin.sym} 1900 850 0 0 {name=p8 lab=p1a}
C {sg13g2_pr/cap_cpara.sym} 1600 910 0 0 {name=Cwp1a model=cparasitic spiceprefix=X C=5f}
N 1600 850 1600 880 {}
N 1600 940 1600 1000 {}
T {Estimated clock line
to both top plates} 1680 890 0 0 0.2 0.2 {}
T {Phase 2} 0 1060 0 0 0.3 0.3 {}
N 100 1150 1310 1150 {}
C {lab_pin.sym} 100 1150 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 100 1450 1600 1450 {}
C {lab_pin.sym} 100 1450 0 0 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} 0 1300 0 0 {name=p5 lab=phi2}
N 0 1300 180 1300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=Min2p model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=Min2n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 180 1240 180 1300 {}
N 180 1300 180 1360 {}
N 220 1270 220 1300 {}
N 220 1300 220 1330 {}
N 220 1210 220 1150 {}
N 220 1240 230 1240 {}
N 230 1240 230 1150 {}
N 220 1390 220 1450 {}
N 220 1360 230 1360 {}
N 230 1360 230 1450 {}
T {Twice the NMOS for a
threshold near mid-supply} 300 1210 0 0 0.2 0.2 {}
T {Small input load on the
100 Ohm phase source} 300 1340 0 0 0.2 0.2 {}
N 220 1300 540 1300 {}
C {lab_wire.sym} 480 1300 0 0 {name=l17 sig_type=std_logic lab=phi2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1240 0 0 {name=Mdelay2p model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1360 0 0 {name=Mdelay2n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 540 1240 540 1300 {}
N 540 1300 540 1360 {}
N 580 1270 580 1300 {}
N 580 1300 580 1330 {}
N 580 1210 580 1150 {}
N 580 1240 590 1240 {}
N 590 1240 590 1150 {}
N 580 1390 580 1450 {}
N 580 1360 590 1360 {}
N 590 1360 590 1450 {}
T {Same ratio as the
input stage} 660 1210 0 0 0.2 0.2 {}
T {Extra inversion of
the true branch} 660 1340 0 0 0.2 0.2 {}
N 580 1300 900 1300 {}
C {lab_wire.sym} 840 1300 0 0 {name=l18 sig_type=std_logic lab=phi2_true}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1240 0 0 {name=Mprep2p model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1360 0 0 {name=Mprep2n model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 900 1240 900 1300 {}
N 900 1300 900 1360 {}
N 940 1270 940 1300 {}
N 940 1300 940 1330 {}
N 940 1210 940 1150 {}
N 940 1240 950 1240 {}
N 950 1240 950 1150 {}
N 940 1390 940 1450 {}
N 940 1360 950 1360 {}
N 950 1360 950 1450 {}
T {Twice the NMOS for
equal edges} 1020 1210 0 0 0.2 0.2 {}
T {Pre-driver at a quarter
of the driver} 1020 1340 0 0 0.2 0.2 {}
N 940 1300 1260 1300 {}
C {lab_wire.sym} 1200 1300 0 0 {name=l19 sig_type=std_logic lab=p2_pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1240 0 0 {name=Mdrivep2p model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1360 0 0 {name=Mdrivep2n model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1}
N 1260 1240 1260 1300 {}
N 1260 1300 1260 1360 {}
N 1300 1270 1300 1300 {}
N 1300 1300 1300 1330 {}
N 1300 1210 1300 1150 {}
N 1300 1240 1310 1240 {}
N 1310 1240 1310 1150 {}
N 1300 1390 1300 1450 {}
N 1300 1360 1310 1360 {}
N 1310 1360 1310 1450 {}
T {Twice the NMOS for
equal edges} 1380 1210 0 0 0.2 0.2 {}
T {0.38 pF of flip TGs and CMFB
switches within 200 ps at ss} 1380 1340 0 0 0.2 0.2 {}
N 1300 1300 1600 1300 {}
N 1600 1300 1900 1300 {}
C {opin.sym} 1900 1300 0 0 {name=p9 lab=p2}
C {sg13g2_pr/cap_cpara.sym} 1600 1360 0 0 {name=Cwp2 model=cparasitic spiceprefix=X C=5f}
N 1600 1300 1600 1330 {}
N 1600 1390 1600 1450 {}
T {Estimated clock line
across both sides} 1680 1340 0 0 0.2 0.2 {}
N 380 1550 1310 1550 {}
C {lab_pin.sym} 380 1550 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 1850 0 1 {name=p2 lab=vss}
N 0 1850 1600 1850 {}
N 380 1630 460 1630 {}
C {lab_pin.sym} 380 1630 0 0 {name=l21 sig_type=std_logic lab=phi2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1700 0 1 {name=Mpass2n model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1700 2 1 {name=Mpass2p model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 460 1670 460 1630 {}
N 460 1630 700 1630 {}
N 700 1630 700 1670 {}
N 460 1730 460 1770 {}
N 460 1770 700 1770 {}
N 700 1770 700 1730 {}
N 500 1700 530 1700 {}
C {lab_pin.sym} 530 1700 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 630 1700 660 1700 {}
C {lab_pin.sym} 630 1700 0 0 {name=l23 sig_type=std_logic lab=vss}
N 460 1700 450 1700 {}
N 450 1700 450 1850 {}
N 700 1700 710 1700 {}
N 710 1700 710 1550 {}
T {Always-on pass gate, same delay as
the extra inversion, with its PMOS half} 470 1780 0 0 0.2 0.2 {}
N 700 1770 880 1770 {}
N 880 1770 880 1700 {}
N 880 1700 900 1700 {}
C {lab_wire.sym} 820 1770 0 0 {name=l24 sig_type=std_logic lab=phi2_pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1640 0 0 {name=Mprep2bp model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1760 0 0 {name=Mprep2bn model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 900 1640 900 1700 {}
N 900 1700 900 1760 {}
N 940 1670 940 1700 {}
N 940 1700 940 1730 {}
N 940 1610 940 1550 {}
N 940 1640 950 1640 {}
N 950 1640 950 1550 {}
N 940 1790 940 1850 {}
N 940 1760 950 1760 {}
N 950 1760 950 1850 {}
T {Twice the NMOS for
equal edges} 1020 1610 0 0 0.2 0.2 {}
T {Same as the p2 pre-driver to
keep the branches matched} 1020 1740 0 0 0.2 0.2 {}
N 940 1700 1260 1700 {}
C {lab_wire.sym} 1200 1700 0 0 {name=l25 sig_type=std_logic lab=p2b_pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1640 0 0 {name=Mdrivep2bp model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=Mdrivep2bn model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1}
N 1260 1640 1260 1700 {}
N 1260 1700 1260 1760 {}
N 1300 1670 1300 1700 {}
N 1300 1700 1300 1730 {}
N 1300 1610 1300 1550 {}
N 1300 1640 1310 1640 {}
N 1310 1640 1310 1550 {}
N 1300 1790 1300 1850 {}
N 1300 1760 1310 1760 {}
N 1310 1760 1310 1850 {}
T {Twice the NMOS for
equal edges} 1380 1610 0 0 0.2 0.2 {}
T {Same as the p2 driver, its PMOS
gate load is a little larger} 1380 1740 0 0 0.2 0.2 {}
N 1300 1700 1600 1700 {}
N 1600 1700 1900 1700 {}
C {opin.sym} 1900 1700 0 0 {name=p10 lab=p2b}
C {sg13g2_pr/cap_cpara.sym} 1600 1760 0 0 {name=Cwp2b model=cparasitic spiceprefix=X C=5f}
N 1600 1700 1600 1730 {}
N 1600 1790 1600 1850 {}
T {Estimated clock line
across both sides} 1680 1740 0 0 0.2 0.2 {}
