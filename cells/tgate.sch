v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -150 0 1 {name=p5 lab=vdd}
N 0 -150 630 -150 {}
N 630 -150 630 0 {}
N 620 0 630 0 {}
C {iopin.sym} 0 -70 0 1 {name=p1 lab=a}
N 0 -70 380 -70 {}
N 380 -70 620 -70 {}
N 380 -70 380 -30 {}
N 620 -70 620 -30 {}
C {ipin.sym} 0 -10 0 0 {name=p3 lab=en}
C {ipin.sym} 0 10 0 0 {name=p4 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=Mn model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 2 1 {name=Mp model=sg13_lv_pmos spiceprefix=X w=20u l=0.3u ng=8 m=1}
N 420 0 450 0 {}
C {lab_pin.sym} 450 0 0 1 {name=l1 sig_type=std_logic lab=en}
N 550 0 580 0 {}
C {lab_pin.sym} 550 0 0 0 {name=l2 sig_type=std_logic lab=en_b}
N 380 30 380 70 {}
N 620 30 620 70 {}
N 380 70 620 70 {}
N 620 70 800 70 {}
C {iopin.sym} 800 70 0 0 {name=p2 lab=b}
N 370 0 380 0 {}
N 370 0 370 150 {}
C {iopin.sym} 0 150 0 1 {name=p6 lab=vss}
N 0 150 370 150 {}
T {Half-micron channel for its lower
threshold at mid-rail, 1.3 kOhm worst
with the PMOS at ss_cold} 130 40 0 0 0.2 0.2 {}
T {Twice the NMOS width, and shorter,
since the PMOS threshold drops
less with length} 730 -60 0 0 0.2 0.2 {}
