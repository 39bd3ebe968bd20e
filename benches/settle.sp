* settle: end-of-hold settling error, full-scale steps at 10 MS/s
.include $ROOT/spice/sh.spice

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh

* Inner probes, the core's under both of its netlists' names
.ic v(xdut.vcmfb)=0.5 v(xdut.topp)={vcm_top} v(xdut.topn)={vcm_top}
.include $ROOT/benches/core_probes.inc
.control
set top_p = v(xdut.topp)
set top_n = v(xdut.topn)
set n1a = v(pr_n1a)
set n1b = v(pr_n1b)
set n2a = v(pr_n2a)
set n2b = v(pr_n2b)
set nda = v(pr_nda)
set ndb = v(pr_ndb)
.endc

* supply and the trim code of this process
.include $ROOT/spice/trim_codes.spice
vdd vdd 0 {vdd}
vt0 trim0 0 {trim_b0}
vt1 trim1 0 {trim_b1}
vt2 trim2 0 {trim_b2}
vt3 trim3 0 {trim_b3}
vit itest 0 0.6

.include $ROOT/benches/phases.inc

* references through 50 Ohm
vvcm vcms 0 {vcm}
vvct vcts 0 {vcm_top}
rvcm vcms vcm 50
rvct vcts vcm_top 50

* inputs through 50 Ohm: ten periods of pre-roll, then zero, zero, -FS, +FS and zero
vinps vinps 0 pwl(0 {vcm} 1160n {vcm} 1160.2n {vcm-0.25} 1260n {vcm-0.25} 1260.2n {vcm+0.25} 1360n {vcm+0.25} 1360.2n {vcm})
vinns vinns 0 pwl(0 {vcm} 1160n {vcm} 1160.2n {vcm+0.25} 1260n {vcm+0.25} 1260.2n {vcm-0.25} 1360n {vcm-0.25} 1360.2n {vcm})
rinp vinps vinp 50
rinn vinns vinn 50

* next-stage loads
xlp voutp 0 cap_cmim w=25.77u l=25.77u
xln voutn 0 cap_cmim w=25.77u l=25.77u

* bench temperature as a voltage, for the bias check
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
save v(voutp) v(voutn) v(vinp) v(vinn) v(vcms) i(vdd) i(vit) v(tsense)
save $top_p $top_n $n1a $n1b $n2a $n2b $nda $ndb
tran 0.1n 1500n

* end-of-hold outputs and sampled inputs of the last five periods
let vd = v(voutp) - v(voutn)
let vi = v(vinp) - v(vinn)
let vo = (v(voutp) + v(voutn)) / 2

* waveforms for the datasheet
wrdata settle_wave.dat vd vi vo
meas tran vd_zero1 find vd at=1097.8n
meas tran vd_zero2 find vd at=1197.8n
meas tran vd_minus find vd at=1297.8n
meas tran vd_plus find vd at=1397.8n

* differential output over the last 1 ns of each full-scale hold, as if the hold ended up to 1 ns
* early (a clock duty cycle off by 1%)
meas tran vd_minus_lo min vd from=1296.8n to=1297.8n
meas tran vd_minus_hi max vd from=1296.8n to=1297.8n
meas tran vd_plus_lo min vd from=1396.8n to=1397.8n
meas tran vd_plus_hi max vd from=1396.8n to=1397.8n
meas tran vd_after find vd at=1497.8n
meas tran vi_zero1 find vi at=1046.9n
meas tran vi_zero2 find vi at=1146.9n
meas tran vi_minus find vi at=1246.9n
meas tran vi_plus find vi at=1346.9n
meas tran vi_after find vi at=1446.9n
meas tran vo_zero1 find vo at=1097.8n
meas tran vo_zero2 find vo at=1197.8n
meas tran vo_minus find vo at=1297.8n
meas tran vo_plus find vo at=1397.8n
meas tran vo_after find vo at=1497.8n

* supply current and bias over the last five periods
meas tran iavg avg i(vdd) from=1000n to=1500n
meas tran itest avg i(vit) from=1000n to=1500n
meas tran tbench avg v(tsense) from=1000n to=1500n
meas tran vcmref avg v(vcms) from=1000n to=1500n

* a probe found under neither name stays at 0 V, and its figures are left out
let n1_seen = min(vecmax(abs($n1a)), vecmax(abs($n1b)))
let n2_seen = min(vecmax(abs($n2a)), vecmax(abs($n2b)))
let nd_seen = min(vecmax(abs($nda)), vecmax(abs($ndb)))
if n1_seen < 1e-6
  echo "settle: a first-stage output is under neither of its names, no n1 figures"
end
if n2_seen < 1e-6
  echo "settle: a second-stage output is under neither of its names, no n2 figures"
end
if nd_seen < 1e-6
  echo "settle: a DFC output is under neither of its names, no nd figures"
end

* stage differentials at the end of the last sampling phase
let d1 = $n1a - $n1b
let d2 = $n2a - $n2b
meas tran n1diff find d1 at=1447.8n
meas tran n2diff find d2 at=1447.8n

* mark the hold phases of the last five periods
let phase = time - 100n * floor(time / 100n)
let in_hold = (phase ge 50n) & (phase le 98n) & (time ge 1000n)
let past_edge = (phase ge 51n) & (phase le 98n) & (time ge 1000n)
let out_hold = 1 - in_hold

* inner-node extremes and lowest top plate in hold
let n1_lo = min(vecmin($n1a + 9 * out_hold), vecmin($n1b + 9 * out_hold))
let n1_hi = max(vecmax($n1a - 9 * out_hold), vecmax($n1b - 9 * out_hold))
let n2_lo = min(vecmin($n2a + 9 * out_hold), vecmin($n2b + 9 * out_hold))
let n2_hi = max(vecmax($n2a - 9 * out_hold), vecmax($n2b - 9 * out_hold))
let nd_lo = min(vecmin($nda + 9 * out_hold), vecmin($ndb + 9 * out_hold))
let nd_hi = max(vecmax($nda - 9 * out_hold), vecmax($ndb - 9 * out_hold))
let top_lo = min(vecmin($top_p + 9 * out_hold), vecmin($top_n + 9 * out_hold))

* largest slope of each output in hold, from 1 ns after the flip gates close
let slope_p = abs(deriv(v(voutp))) * past_edge
let slope_n = abs(deriv(v(voutn))) * past_edge
let slope_p_max = 1e-6 * vecmax(slope_p)
let slope_n_max = 1e-6 * vecmax(slope_n)

* errors against the ideal unity-gain value, zero-input output removed
let offset = vd_zero2 - vi_zero2
let eplus = (vd_plus - vi_plus) - offset
let eminus = (vd_minus - vi_minus) - offset
let err = 100 * max(abs(eplus), abs(eminus))
let err_plus = 100 * eplus
let err_minus = 100 * eminus
let window_plus = max(abs(vd_plus_lo - vi_plus - offset), abs(vd_plus_hi - vi_plus - offset))
let window_minus = max(abs(vd_minus_lo - vi_minus - offset), abs(vd_minus_hi - vi_minus - offset))
let err_window = 100 * max(window_plus, window_minus)

* zero hold after +FS, and the pre-roll: two zero holds in a row
let memory = 100 * abs((vd_after - vi_after) - offset)
let preroll_diff = 100 * abs(offset - (vd_zero1 - vi_zero1))
let preroll_cm = 1000 * abs(vo_zero2 - vo_zero1)

* output common mode, worst of the five holds
let vo_far = max(max(abs(vo_zero1 - vcmref), abs(vo_zero2 - vcmref)), abs(vo_plus - vcmref))
let vocm_err = 1000 * max(vo_far, max(abs(vo_after - vcmref), abs(vo_minus - vcmref)))

* expected bias current at this temperature, from the trim bench's tt drift (3.83 uA at -40 C, 6.22 uA at 85 C)
let iexp = 5e-6 * (1 + 0.00350 * (tbench - 27))
if tbench > 27
  let iexp = 5e-6 * (1 + 0.00421 * (tbench - 27))
end
let bias_dev = 100 * (abs(itest) / iexp - 1)

* figures
let idd = -1000 * iavg
let offset_mv = 1000 * offset
let n1mv = 1000 * n1diff
let n2mv = 1000 * n2diff
echo "err_pct = $&err"
echo "err_plus_pct = $&err_plus"
echo "err_minus_pct = $&err_minus"
echo "err_window_pct = $&err_window"
echo "memory_pct = $&memory"
echo "preroll_diff_pct = $&preroll_diff"
echo "preroll_cm_mv = $&preroll_cm"
echo "bias_dev_pct = $&bias_dev"
echo "idd_ma = $&idd"
echo "vocm_err_mv = $&vocm_err"
echo "offset_mv = $&offset_mv"
if n1_seen ge 1e-6
  echo "n1_diff_mv = $&n1mv"
  echo "n1_min_v = $&n1_lo"
  echo "n1_max_v = $&n1_hi"
end
if n2_seen ge 1e-6
  echo "n2_diff_mv = $&n2mv"
  echo "n2_min_v = $&n2_lo"
  echo "n2_max_v = $&n2_hi"
end
if nd_seen ge 1e-6
  echo "nd_min_v = $&nd_lo"
  echo "nd_max_v = $&nd_hi"
end
echo "top_min_v = $&top_lo"
echo "slope_p_v_us = $&slope_p_max"
echo "slope_n_v_us = $&slope_n_max"
.endc
.end
