v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 -140 0 -120 {}
T {vdd} 0 -116 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 120 0 140 {}
T {vss} 0 104 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -82.5 -97.5 -77.5 {name=outp dir=in sim_pinnumber=3}
L 4 -100 -80 -80 -80 {}
T {outp} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outn dir=in sim_pinnumber=4}
L 4 -100 -60 -80 -60 {}
T {outn} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcmfb dir=out sim_pinnumber=5}
L 4 80 0 100 0 {}
T {vcmfb} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=in sim_pinnumber=6}
L 4 -100 -30 -80 -30 {}
T {vcm} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ib_cmfb dir=in sim_pinnumber=7}
L 4 -100 -10 -80 -10 {}
T {ib_cmfb} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p1 dir=in sim_pinnumber=8}
L 4 -100 20 -80 20 {}
T {p1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p1b dir=in sim_pinnumber=9}
L 4 -100 40 -80 40 {}
T {p1b} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p2 dir=in sim_pinnumber=10}
L 4 -100 60 -80 60 {}
T {p2} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p2b dir=in sim_pinnumber=11}
L 4 -100 80 -80 80 {}
T {p2b} -75 74 0 0 0.2 0.2 {}
T {@name} 85 -135 0 0 0.25 0.25 {}
T {@symname} 85 122 0 0 0.25 0.25 {}
