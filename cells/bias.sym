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
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim0 dir=in sim_pinnumber=3}
L 4 -100 -30 -80 -30 {}
T {trim0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim1 dir=in sim_pinnumber=4}
L 4 -100 -10 -80 -10 {}
T {trim1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim2 dir=in sim_pinnumber=5}
L 4 -100 10 -80 10 {}
T {trim2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim3 dir=in sim_pinnumber=6}
L 4 -100 30 -80 30 {}
T {trim3} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=itest dir=out sim_pinnumber=7}
L 4 80 -30 100 -30 {}
T {itest} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib_ota1 dir=inout sim_pinnumber=8}
L 4 80 -10 100 -10 {}
T {ib_ota1} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ib_ota2 dir=inout sim_pinnumber=9}
L 4 80 10 100 10 {}
T {ib_ota2} 75 4 0 1 0.2 0.2 {}
T {@name} 85 -95 0 0 0.25 0.25 {}
T {@symname} 85 82 0 0 0.25 0.25 {}
