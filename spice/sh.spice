* Comdaf sample-and-hold top level
.include ring.spice

.subckt sh vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest

* Switches, sampling capacitors, bias and clocks
xring vdd vss vinp vinn voutp voutn vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
+ topp topn botp botn ib_ota1 ib_ota2 p1 p1b p2 p2b ring

* Amplifier and common-mode feedback: the p-side capacitor closes the loop on the inverting input,
* and vcmfb joins the CMFB's output to the sink gates
xcore vdd vss topn topp voutp voutn vcmfb vcmfb vcm ib_ota1 ib_ota2 p1 p1b p2 p2b core

.ends sh
