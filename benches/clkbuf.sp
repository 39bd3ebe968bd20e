* clkbuf delays, skew and supply current

.include $ROOT/benches/phases.inc

* buffer under test on its own supply
vdd vdd 0 {vdd}
xdut vdd 0 phi1 phi1a phi2 p1 p1b p1a p2 p2b clkbuf

* switch terminals and bodies on separate supplies
vload vdd_load 0 {vdd}
vsignal signal_source 0 {vcm}
rsignal signal_source signal 50
vtop top_source 0 {vcm_top}
rtop top_source top 50

* sampling loads: two input TGs, the output reset TG, OTA reset gates, CMFB switches
xinp signal signal p1 p1b vdd_load 0 tgate
xinn signal signal p1 p1b vdd_load 0 tgate
xreset signal signal p1 p1b vdd_load 0 tgate
cota_p1 p1 0 60f
cota_p1b p1b 0 60f
ccmfb_p1 p1 0 30f
ccmfb_p1b p1b 0 30f

* top-plate switch gates
xtopp top top p1a 0 topswitch
xtopn top top p1a 0 topswitch

* hold loads: two flip TGs of six tgates each, CMFB switches
xflipp1 signal signal p2 p2b vdd_load 0 tgate
xflipp2 signal signal p2 p2b vdd_load 0 tgate
xflipp3 signal signal p2 p2b vdd_load 0 tgate
xflipp4 signal signal p2 p2b vdd_load 0 tgate
xflipp5 signal signal p2 p2b vdd_load 0 tgate
xflipp6 signal signal p2 p2b vdd_load 0 tgate
xflipn1 signal signal p2 p2b vdd_load 0 tgate
xflipn2 signal signal p2 p2b vdd_load 0 tgate
xflipn3 signal signal p2 p2b vdd_load 0 tgate
xflipn4 signal signal p2 p2b vdd_load 0 tgate
xflipn5 signal signal p2 p2b vdd_load 0 tgate
xflipn6 signal signal p2 p2b vdd_load 0 tgate
ccmfb_p2 p2 0 30f
ccmfb_p2b p2b 0 30f

.control
save phi1 phi1a phi2 ph1s ph1as ph2s p1 p1b p1a p2 p2b vdd i(vdd)
tran 10p 210n

* set the thresholds from the supply
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
set half = "$&half"
set low = "$&low"
set high = "$&high"

* clear every measure, since a failed one keeps its old value
set measured = ( sampling_p1 sampling_p1b sampling_p1a sampling_p2 sampling_p2b hold_p1 hold_p1b hold_p1a hold_p2 hold_p2b phi1_rise p1_rise p1b_fall p1_rise_start p1_rise_end p1b_fall_start p1b_fall_end phi1a_rise p1a_rise p1a_rise_start p1a_rise_end phi1a_fall p1a_fall p1a_fall_start p1a_fall_end phi1_fall p1_fall p1b_rise p1_fall_start p1_fall_end p1b_rise_start p1b_rise_end phi2_rise p2_rise p2b_fall p2_rise_start p2_rise_end p2b_fall_start p2b_fall_end phi2_fall p2_fall p2b_rise p2_fall_start p2_fall_end p2b_rise_start p2b_rise_end p1_next_on p1b_next_on source1_fall source1a_fall source2_rise source2_fall source1_rise source1a_rise )
foreach name $measured
  let $name = -1
end
let idd_average = 1

* check the static levels in both phases
meas tran sampling_p1 find v(p1) at=120n
meas tran sampling_p1b find v(p1b) at=120n
meas tran sampling_p1a find v(p1a) at=120n
meas tran sampling_p2 find v(p2) at=120n
meas tran sampling_p2b find v(p2b) at=120n
meas tran hold_p1 find v(p1) at=170n
meas tran hold_p1b find v(p1b) at=170n
meas tran hold_p1a find v(p1a) at=170n
meas tran hold_p2 find v(p2) at=170n
meas tran hold_p2b find v(p2b) at=170n
let failed_checks = 0
if sampling_p1 < 0.95*supply | abs(sampling_p1b) > 0.05*supply | sampling_p1a < 0.95*supply | abs(sampling_p2) > 0.05*supply | sampling_p2b < 0.95*supply
  let failed_checks = failed_checks + 1
  echo "clkbuf: outputs are off their sampling levels"
end
if abs(hold_p1) > 0.05*supply | hold_p1b < 0.95*supply | abs(hold_p1a) > 0.05*supply | hold_p2 < 0.95*supply | abs(hold_p2b) > 0.05*supply
  let failed_checks = failed_checks + 1
  echo "clkbuf: outputs are off their hold levels"
end

* sampling edge at 100 ns
meas tran phi1_rise when v(phi1)=$half rise=1 td=90n
meas tran p1_rise when v(p1)=$half rise=1 td=90n
meas tran p1b_fall when v(p1b)=$half fall=1 td=90n
meas tran p1_rise_start when v(p1)=$low rise=1 td=90n
meas tran p1_rise_end when v(p1)=$high rise=1 td=90n
meas tran p1b_fall_start when v(p1b)=$high fall=1 td=90n
meas tran p1b_fall_end when v(p1b)=$low fall=1 td=90n
meas tran phi1a_rise when v(phi1a)=$half rise=1 td=90n
meas tran p1a_rise when v(p1a)=$half rise=1 td=90n
meas tran p1a_rise_start when v(p1a)=$low rise=1 td=90n
meas tran p1a_rise_end when v(p1a)=$high rise=1 td=90n

* end of sampling at 147 ns and 148 ns
meas tran phi1a_fall when v(phi1a)=$half fall=1 td=140n
meas tran p1a_fall when v(p1a)=$half fall=1 td=140n
meas tran p1a_fall_start when v(p1a)=$high fall=1 td=140n
meas tran p1a_fall_end when v(p1a)=$low fall=1 td=140n
meas tran phi1_fall when v(phi1)=$half fall=1 td=140n
meas tran p1_fall when v(p1)=$half fall=1 td=140n
meas tran p1b_rise when v(p1b)=$half rise=1 td=140n
meas tran p1_fall_start when v(p1)=$high fall=1 td=140n
meas tran p1_fall_end when v(p1)=$low fall=1 td=140n
meas tran p1b_rise_start when v(p1b)=$low rise=1 td=140n
meas tran p1b_rise_end when v(p1b)=$high rise=1 td=140n

* hold edge at 150 ns
meas tran phi2_rise when v(phi2)=$half rise=1 td=140n
meas tran p2_rise when v(p2)=$half rise=1 td=140n
meas tran p2b_fall when v(p2b)=$half fall=1 td=140n
meas tran p2_rise_start when v(p2)=$low rise=1 td=140n
meas tran p2_rise_end when v(p2)=$high rise=1 td=140n
meas tran p2b_fall_start when v(p2b)=$high fall=1 td=140n
meas tran p2b_fall_end when v(p2b)=$low fall=1 td=140n

* end of hold at 198 ns, then sampling again at 200 ns
meas tran phi2_fall when v(phi2)=$half fall=1 td=190n
meas tran p2_fall when v(p2)=$half fall=1 td=190n
meas tran p2b_rise when v(p2b)=$half rise=1 td=190n
meas tran p2_fall_start when v(p2)=$high fall=1 td=190n
meas tran p2_fall_end when v(p2)=$low fall=1 td=190n
meas tran p2b_rise_start when v(p2b)=$low rise=1 td=190n
meas tran p2b_rise_end when v(p2b)=$high rise=1 td=190n
meas tran p1_next_on when v(p1)=$low rise=1 td=190n
meas tran p1b_next_on when v(p1b)=$high fall=1 td=190n

* phase sources at their 50% points
meas tran source1a_fall when v(ph1as)=$half fall=1 td=140n
meas tran source1_fall when v(ph1s)=$half fall=1 td=140n
meas tran source2_rise when v(ph2s)=$half rise=1 td=140n
meas tran source2_fall when v(ph2s)=$half fall=1 td=190n
meas tran source1_rise when v(ph1s)=$half rise=1 td=190n
meas tran source1a_rise when v(ph1as)=$half rise=1 td=190n

* supply current over one period
meas tran idd_average avg i(vdd) from=100n to=200n

* check that every crossing was found
set crossings = ( phi1_rise p1_rise p1b_fall p1_rise_start p1_rise_end p1b_fall_start p1b_fall_end phi1a_rise p1a_rise p1a_rise_start p1a_rise_end phi1a_fall p1a_fall p1a_fall_start p1a_fall_end phi1_fall p1_fall p1b_rise p1_fall_start p1_fall_end p1b_rise_start p1b_rise_end phi2_rise p2_rise p2b_fall p2_rise_start p2_rise_end p2b_fall_start p2b_fall_end phi2_fall p2_fall p2b_rise p2_fall_start p2_fall_end p2b_rise_start p2b_rise_end p1_next_on p1b_next_on source1_fall source1a_fall source2_rise source2_fall source1_rise source1a_rise )
foreach name $crossings
  if $name < 90n
    let failed_checks = failed_checks + 1
    echo "clkbuf: crossing $name not found"
  end
end

* derived figures
let p1_rise_delay = p1_rise - phi1_rise
let p1_fall_delay = p1_fall - phi1_fall
let p2_rise_delay = p2_rise - phi2_rise
let p2_fall_delay = p2_fall - phi2_fall
let p1a_rise_delay = p1a_rise - phi1a_rise
let p1a_fall_delay = p1a_fall - phi1a_fall
let p1_skew = max(abs(p1_rise - p1b_fall), abs(p1_fall - p1b_rise))
let p2_skew = max(abs(p2_rise - p2b_fall), abs(p2_fall - p2b_rise))
let p1_edge = max(max(p1_rise_end - p1_rise_start, p1_fall_end - p1_fall_start), max(p1b_fall_end - p1b_fall_start, p1b_rise_end - p1b_rise_start))
let p2_edge = max(max(p2_rise_end - p2_rise_start, p2_fall_end - p2_fall_start), max(p2b_fall_end - p2b_fall_start, p2b_rise_end - p2b_rise_start))
let p1a_edge = max(p1a_rise_end - p1a_rise_start, p1a_fall_end - p1a_fall_start)
let p1a_lead = p1_fall - p1a_fall
let sample_to_hold = min(p2_rise_start, p2b_fall_start) - max(p1_fall_end, p1b_rise_end)
let hold_to_sample = min(p1_next_on, p1b_next_on) - max(p2_fall_end, p2b_rise_end)
let nonoverlap = min(sample_to_hold, hold_to_sample)
let source_gap = min(min(source2_rise - source1_fall, source2_rise - source1a_fall), min(source1_rise - source2_fall, source1a_rise - source2_fall))
let idd = -idd_average

* sanity of the measured times
let shortest = min(min(min(p1_rise_delay, p1_fall_delay), min(p2_rise_delay, p2_fall_delay)), min(p1a_rise_delay, p1a_fall_delay))
let longest = max(max(max(p1_rise_delay, p1_fall_delay), max(p2_rise_delay, p2_fall_delay)), max(p1a_rise_delay, p1a_fall_delay))
if shortest <= 0 | longest > 5n | idd <= 0
  let failed_checks = failed_checks + 1
  echo "clkbuf: delays or supply current out of range"
end

* report every figure and the number of failed checks beside them
let scaled = 1e12*p1_rise_delay
echo "p1_rise_delay_ps = $&scaled"
let scaled = 1e12*p1_fall_delay
echo "p1_fall_delay_ps = $&scaled"
let scaled = 1e12*p2_rise_delay
echo "p2_rise_delay_ps = $&scaled"
let scaled = 1e12*p2_fall_delay
echo "p2_fall_delay_ps = $&scaled"
let scaled = 1e12*p1a_rise_delay
echo "p1a_rise_delay_ps = $&scaled"
let scaled = 1e12*p1a_fall_delay
echo "p1a_fall_delay_ps = $&scaled"
let scaled = 1e12*p1_skew
echo "p1_skew_ps = $&scaled"
let scaled = 1e12*p2_skew
echo "p2_skew_ps = $&scaled"
let scaled = 1e12*p1_edge
echo "p1_edge_ps = $&scaled"
let scaled = 1e12*p2_edge
echo "p2_edge_ps = $&scaled"
let scaled = 1e12*p1a_edge
echo "p1a_edge_ps = $&scaled"
let scaled = 1e9*p1a_lead
echo "p1a_lead_ns = $&scaled"
let scaled = 1e9*nonoverlap
echo "nonoverlap_ns = $&scaled"
let scaled = 1e9*source_gap
echo "source_gap_ns = $&scaled"
let scaled = 1e6*idd
echo "idd_ua = $&scaled"
echo "failed_checks = $&failed_checks"
.endc
.end
