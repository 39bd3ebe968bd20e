v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 -100 0 -80 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 80 0 100 {}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -42.5 -97.5 -37.5 {name=phi1 dir=in sim_pinnumber=3}
L 4 -100 -40 -80 -40 {}
T {phi1} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=phi1a dir=in sim_pinnumber=4}
L 4 -100 0 -80 0 {}
T {phi1a} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=phi2 dir=in sim_pinnumber=5}
L 4 -100 40 -80 40 {}
T {phi2} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=p1 dir=out sim_pinnumber=6}
L 4 80 -40 100 -40 {}
T {p1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=p1b dir=out sim_pinnumber=7}
L 4 80 -20 100 -20 {}
T {p1b} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1a dir=out sim_pinnumber=8}
L 4 80 0 100 0 {}
T {p1a} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=p2 dir=out sim_pinnumber=9}
L 4 80 20 100 20 {}
T {p2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=p2b dir=out sim_pinnumber=10}
L 4 80 40 100 40 {}
T {p2b} 75 34 0 1 0.2 0.2 {}
T {@name} 85 -95 0 0 0.25 0.25 {}
T {@symname} 85 82 0 0 0.25 0.25 {}
