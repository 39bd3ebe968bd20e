* Hold-phase fixture of the OTA block for the model bench

* supply and the trim code of this process
.include $ROOT/spice/trim_codes.spice
vdd vdd 0 {vdd}
vt0 trim0 0 {trim_b0}
vt1 trim1 0 {trim_b1}
vt2 trim2 0 {trim_b2}
vt3 trim3 0 {trim_b3}
vit itest 0 0.6

* bias, amplifier and common-mode feedback from their schematics
xbias vdd 0 trim0 trim1 trim2 trim3 itest ib_ota1 ib_ota2 bias
xota vdd 0 inp inn voutp voutn vcmfb p1 p1b ib_ota1 ib_ota2 ib_cmfb ota
xcmfb vdd 0 voutp voutn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb

* hold state: sampling phases low, hold phases high
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* references through 50 Ohm
vvcm vcms 0 {vcm}
vvct vcts 0 {vcm_top}
rvcm vcms vcm 50
rvct vcts vcm_top 50

* hold path of each side: flip gates, Cs to the top plate, top-plate switch open
xflipp1 voutp flipp p2 p2b vdd 0 tgate
xflipp2 voutp flipp p2 p2b vdd 0 tgate
xflipp3 voutp flipp p2 p2b vdd 0 tgate
xflipp4 voutp flipp p2 p2b vdd 0 tgate
xflipp5 voutp flipp p2 p2b vdd 0 tgate
xflipp6 voutp flipp p2 p2b vdd 0 tgate
xflipn1 voutn flipn p2 p2b vdd 0 tgate
xflipn2 voutn flipn p2 p2b vdd 0 tgate
xflipn3 voutn flipn p2 p2b vdd 0 tgate
xflipn4 voutn flipn p2 p2b vdd 0 tgate
xflipn5 voutn flipn p2 p2b vdd 0 tgate
xflipn6 voutn flipn p2 p2b vdd 0 tgate
xcaps inn botp inp botn sampcaps
xtopp inn vcm_top p1 0 topswitch
xtopn inp vcm_top p1 0 topswitch

* next-stage loads
xlp voutp 0 cap_cmim w=25.77u l=25.77u
xln voutn 0 cap_cmim w=25.77u l=25.77u

* The deck places a source from flipp to botp and from flipn to botn, where the sampled charge
* stands in the hold, and connects the servo below to inp, inn and vcmfb.

* DC servo, bench-only: it sets the input differential about the top-plate common mode so that
* the output differential is v(target), clamped as in the gain bench
vtarget target 0 dc 0
bservop servop 0 v = {vcm_top} - max(-0.05, min(0.05, 100 * (v(voutp) - v(voutn) - v(target))))
bservon servon 0 v = {vcm_top} + max(-0.05, min(0.05, 100 * (v(voutp) - v(voutn) - v(target))))

* vcmfb holder, bench-only: it sets the DC level of vcmfb so that the output common mode is vcm
bhold hold 0 v = max(0, min({vdd}, v(ib_cmfb) + 1000 * (0.5 * (v(voutp) + v(voutn)) - v(vcm))))
