v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sampling capacitors} 0 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C1 model=cap_cmim spiceprefix=X w=25.77u l=25.77u m=1}
T {1.00 pF at tt, square for
the least perimeter} 540 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 2 1 {name=C2 model=cap_cmim spiceprefix=X w=25.77u l=25.77u m=1}
T {Matched to C1} 540 90 0 0 0.2 0.2 {}
C {iopin.sym} 800 -180 0 0 {name=p1 lab=topp}
N 400 -130 400 -180 {}
N 400 -180 800 -180 {}
C {iopin.sym} 0 -40 0 1 {name=p2 lab=botp}
N 0 -40 400 -40 {}
N 400 -40 400 -70 {}
C {iopin.sym} 800 180 0 0 {name=p3 lab=topn}
N 400 130 400 180 {}
N 400 180 800 180 {}
C {iopin.sym} 0 40 0 1 {name=p4 lab=botn}
N 0 40 400 40 {}
N 400 40 400 70 {}
