v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 -180 0 -160 {}
T {vdd} 0 -156 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 160 0 180 {}
T {vss} 0 144 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -112.5 -137.5 -107.5 {name=inp dir=in sim_pinnumber=3}
L 4 -140 -110 -120 -110 {}
T {inp} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inn dir=in sim_pinnumber=4}
L 4 -140 -80 -120 -80 {}
T {inn} -115 -86 0 0 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=outp dir=out sim_pinnumber=5}
L 4 120 -100 140 -100 {}
T {outp} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=outn dir=out sim_pinnumber=6}
L 4 120 -70 140 -70 {}
T {outn} 115 -76 0 1 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vcmfb dir=in sim_pinnumber=7}
L 4 -140 -30 -120 -30 {}
T {vcmfb} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=rst dir=in sim_pinnumber=8}
L 4 -140 0 -120 0 {}
T {rst} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=rst_b dir=in sim_pinnumber=9}
L 4 -140 30 -120 30 {}
T {rst_b} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ib_ota1 dir=in sim_pinnumber=10}
L 4 -140 80 -120 80 {}
T {ib_ota1} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=ib_ota2 dir=in sim_pinnumber=11}
L 4 -140 110 -120 110 {}
T {ib_ota2} -115 104 0 0 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=ib_cmfb dir=out sim_pinnumber=12}
L 4 120 80 140 80 {}
T {ib_cmfb} 115 74 0 1 0.2 0.2 {}
T {@name} 125 -175 0 0 0.25 0.25 {}
T {@symname} 125 162 0 0 0.25 0.25 {}
