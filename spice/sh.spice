* Comdaf sample-and-hold top level

.subckt sh vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest

* Clock buffers
xclk vdd vss phi1 phi1a phi2 p1 p1b p1a p2 p2b clkbuf

* Bias
xbias vdd vss trim0 trim1 trim2 trim3 itest ib_ota1 ib_ota2 ib_cmfb bias

* Input gates, sampling phase
xinp vinp botp p1 p1b vdd vss tgate
xinn vinn botn p1 p1b vdd vss tgate

* Top-plate switches, advanced sampling phase
xtopp topp vcm_top p1a vss topswitch
xtopn topn vcm_top p1a vss topswitch

* Sampling capacitors
xcaps topp botp topn botn sampcaps

* Flip gates, hold phase, three gates in parallel on each side
xflipp1 botp voutp p2 p2b vdd vss tgate
xflipp2 botp voutp p2 p2b vdd vss tgate
xflipp3 botp voutp p2 p2b vdd vss tgate
xflipn1 botn voutn p2 p2b vdd vss tgate
xflipn2 botn voutn p2 p2b vdd vss tgate
xflipn3 botn voutn p2 p2b vdd vss tgate

* Output reset gate, sampling phase
xrst voutp voutn p1 p1b vdd vss tgate

* Amplifier: the p-side capacitor closes the loop on the inverting input
xota vdd vss topn topp voutp voutn vcmfb p1 p1b ib_ota1 ib_ota2 ota

* Common-mode feedback
xcmfb vdd vss voutp voutn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb

.ends sh
