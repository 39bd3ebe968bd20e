v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 300 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=out sim_pinnumber=5}
L 4 80 40 100 40 {}
T {outp} 45 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=outn dir=out sim_pinnumber=6}
L 4 80 60 100 60 {}
T {outn} 45 54 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vcmfb dir=out sim_pinnumber=7}
L 4 80 120 100 120 {}
T {vcmfb} 40 114 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vcmfb_sink dir=in sim_pinnumber=8}
L 4 -100 120 -80 120 {}
T {vcmfb_sink} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vcm dir=in sim_pinnumber=9}
L 4 -100 140 -80 140 {}
T {vcm} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ib_ota1 dir=in sim_pinnumber=10}
L 4 -100 160 -80 160 {}
T {ib_ota1} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ib_ota2 dir=in sim_pinnumber=11}
L 4 -100 180 -80 180 {}
T {ib_ota2} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=p1 dir=in sim_pinnumber=12}
L 4 -100 200 -80 200 {}
T {p1} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=p1b dir=in sim_pinnumber=13}
L 4 -100 220 -80 220 {}
T {p1b} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=p2 dir=in sim_pinnumber=14}
L 4 -100 240 -80 240 {}
T {p2} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=p2b dir=in sim_pinnumber=15}
L 4 -100 260 -80 260 {}
T {p2b} -75 254 0 0 0.15 0.15 {}
T {@symname} -40 290 0 0 0.25 0.25 {}
T {@name} -40 -35 0 0 0.25 0.25 {}
