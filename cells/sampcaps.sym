v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 97.5 -22.5 102.5 -17.5 {name=topp dir=inout sim_pinnumber=1}
L 4 80 -20 100 -20 {}
T {topp} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=botp dir=inout sim_pinnumber=2}
L 4 -100 -20 -80 -20 {}
T {botp} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=topn dir=inout sim_pinnumber=3}
L 4 80 20 100 20 {}
T {topn} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=botn dir=inout sim_pinnumber=4}
L 4 -100 20 -80 20 {}
T {botn} -75 14 0 0 0.2 0.2 {}
T {@name} -80 -55 0 0 0.25 0.25 {}
T {@symname} -80 42 0 0 0.25 0.25 {}
