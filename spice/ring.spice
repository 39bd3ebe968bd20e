* Comdaf switched-capacitor ring

.subckt ring vdd vss vinp vinn voutp voutn vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
+ topp topn botp botn ib_ota1 ib_ota2 p1 p1b p2 p2b

* Clock buffers
xclk vdd vss phi1 phi1a phi2 p1 p1b p1a p2 p2b clkbuf

* Bias
xbias vdd vss trim0 trim1 trim2 trim3 itest ib_ota1 ib_ota2 bias

* Input gates, sampling phase
xinp vinp botp p1 p1b vdd vss tgate
xinn vinn botn p1 p1b vdd vss tgate

* Top-plate switches, advanced sampling phase
xtopp topp vcm_top p1a vss topswitch
xtopn topn vcm_top p1a vss topswitch

* Sampling capacitors
xcaps topp botp topn botn sampcaps

* Flip gates, hold phase, six gates in parallel on each side
xflipp1 botp voutp p2 p2b vdd vss tgate
xflipp2 botp voutp p2 p2b vdd vss tgate
xflipp3 botp voutp p2 p2b vdd vss tgate
xflipp4 botp voutp p2 p2b vdd vss tgate
xflipp5 botp voutp p2 p2b vdd vss tgate
xflipp6 botp voutp p2 p2b vdd vss tgate
xflipn1 botn voutn p2 p2b vdd vss tgate
xflipn2 botn voutn p2 p2b vdd vss tgate
xflipn3 botn voutn p2 p2b vdd vss tgate
xflipn4 botn voutn p2 p2b vdd vss tgate
xflipn5 botn voutn p2 p2b vdd vss tgate
xflipn6 botn voutn p2 p2b vdd vss tgate

* Output reset gate, sampling phase
xrst voutp voutn p1 p1b vdd vss tgate

.ends ring
