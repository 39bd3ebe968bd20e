* Comdaf sample-and-hold top level
.include ring.spice

.subckt sh vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest

* Switches, sampling capacitors, bias and clocks
xring vdd vss vinp vinn voutp voutn vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
+ topp topn botp botn ib_ota1 ib_ota2 p1 p1b p2 p2b ring

* Amplifier: the p-side capacitor closes the loop on the inverting input
xota vdd vss topn topp voutp voutn vcmfb p1 p1b ib_ota1 ib_ota2 ib_cmfb ota

* Common-mode feedback
xcmfb vdd vss voutp voutn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb

.ends sh
