v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=inout sim_pinnumber=1}
L 4 -100 -20 -80 -20 {}
T {a} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=b dir=inout sim_pinnumber=2}
L 4 80 -20 100 -20 {}
T {b} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in sim_pinnumber=3}
L 4 -100 10 -80 10 {}
T {en} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=en_b dir=in sim_pinnumber=4}
L 4 -100 30 -80 30 {}
T {en_b} -75 24 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=5}
L 4 0 -80 0 -60 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
L 4 0 60 0 80 {}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -75 0 0 0.25 0.25 {}
T {@symname} 85 62 0 0 0.25 0.25 {}
