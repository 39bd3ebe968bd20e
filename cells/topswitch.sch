v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Top-plate switch} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 2 1 {name=Mn model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
T {Minimum length for the least
channel charge, 0.86 kOhm worst
at 0.3 V} 520 -20 0 0 0.2 0.2 {}
C {iopin.sym} 0 60 0 1 {name=p1 lab=a}
N 0 60 420 60 {}
N 420 60 420 30 {}
N 420 -30 420 -60 {}
N 420 -60 800 -60 {}
C {iopin.sym} 800 -60 0 0 {name=p2 lab=b}
C {ipin.sym} 0 0 0 0 {name=p3 lab=en}
N 0 0 380 0 {}
N 420 0 430 0 {}
N 430 0 430 140 {}
C {iopin.sym} 0 140 0 1 {name=p4 lab=vss}
N 0 140 430 140 {}
