* settle: end-of-hold settling error, full-scale steps at 10 MS/s
.include $ROOT/spice/sh.spice

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh

* supply and the trim code of this process and supply
.include $ROOT/spice/trim_codes.spice
vdd vdd 0 {vdd}
vt0 trim0 0 {trim_b0}
vt1 trim1 0 {trim_b1}
vt2 trim2 0 {trim_b2}
vt3 trim3 0 {trim_b3}
vit itest 0 0.6

* phases through 100 Ohm, 200 ps edges
vph1 ph1s 0 pulse({vdd} 0 47.9n 0.2n 0.2n 51.6n 100n)
vph1a ph1as 0 pulse({vdd} 0 46.9n 0.2n 0.2n 52.6n 100n)
vph2 ph2s 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 47.8n 100n)
rph1 ph1s phi1 100
rph1a ph1as phi1a 100
rph2 ph2s phi2 100

* references through 50 Ohm
vvcm vcms 0 {vcm}
vvct vcts 0 {vcm_top}
rvcm vcms vcm 50
rvct vcts vcm_top 50

* inputs through 50 Ohm: nine periods of pre-roll, then zero, +FS and -FS
vinps vinps 0 pwl(0 {vcm} 960n {vcm} 960.2n {vcm+0.25} 1060n {vcm+0.25} 1060.2n {vcm-0.25})
vinns vinns 0 pwl(0 {vcm} 960n {vcm} 960.2n {vcm-0.25} 1060n {vcm-0.25} 1060.2n {vcm+0.25})
rinp vinps vinp 50
rinn vinns vinn 50

* next-stage loads
xlp voutp 0 cap_cmim w=25.77u l=25.77u
xln voutn 0 cap_cmim w=25.77u l=25.77u

.ic v(voutp)={vcm} v(voutn)={vcm} v(xdut.vcmfb)=0.5 v(xdut.topp)={vcm_top} v(xdut.topn)={vcm_top}

* bench temperature as a voltage, for the bias guard
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
save v(voutp) v(voutn) v(vinp) v(vinn) v(vcms) i(vdd) i(vit) v(tsense) v(xdut.topp) v(xdut.topn) v(xdut.xota.n1a) v(xdut.xota.n1b) v(xdut.xota.n2a) v(xdut.xota.n2b)
tran 0.1n 1200n

* end-of-hold outputs and sampled inputs of the last three periods
let vd = v(voutp) - v(voutn)
let vi = v(vinp) - v(vinn)
let vo = (v(voutp) + v(voutn)) / 2
meas tran vdzero find vd at=997.8n
meas tran vdplus find vd at=1097.8n
meas tran vdminus find vd at=1197.8n
meas tran vizero find vi at=946.9n
meas tran viplus find vi at=1046.9n
meas tran viminus find vi at=1146.9n
meas tran vozero find vo at=997.8n
meas tran voplus find vo at=1097.8n
meas tran vominus find vo at=1197.8n

* supply current and bias over the signal periods
meas tran iavg avg i(vdd) from=900n to=1200n
meas tran itest avg i(vit) from=900n to=1200n
meas tran tbench avg v(tsense) from=900n to=1200n
meas tran vcmref avg v(vcms) from=900n to=1200n

* stage differentials at the end of sampling, lowest top plate in hold
let d1 = v(xdut.xota.n1a) - v(xdut.xota.n1b)
let d2 = v(xdut.xota.n2a) - v(xdut.xota.n2b)
meas tran n1diff find d1 at=1147.8n
meas tran n2diff find d2 at=1147.8n
meas tran topmin_p min v(xdut.topp) from=950n to=1198n
meas tran topmin_n min v(xdut.topn) from=950n to=1198n

* largest slope of each output in hold
let slope_p = abs(deriv(v(voutp)))
let slope_n = abs(deriv(v(voutn)))
meas tran srp max slope_p from=1051n to=1098n
meas tran srn max slope_n from=1051n to=1098n

* errors against the ideal unity-gain value, zero-input output removed
let eplus = (vdplus - viplus) - (vdzero - vizero)
let eminus = (vdminus - viminus) - (vdzero - vizero)
let err = 100 * abs(eplus)
if abs(eminus) > abs(eplus)
  let err = 100 * abs(eminus)
end
let vocm_err = 1000 * abs(voplus - vcmref)
if abs(vominus - vcmref) > abs(voplus - vcmref)
  let vocm_err = 1000 * abs(vominus - vcmref)
end
let topmin = topmin_p
if topmin_n < topmin_p
  let topmin = topmin_n
end
let vocm_move = 1000 * abs(vominus - voplus)

* expected bias current at this temperature, from the trim bench's tt drift (3.83 uA at -40 C, 6.22 uA at 85 C)
let iexp = 5e-6 * (1 + 0.00350 * (tbench - 27))
if tbench > 27
  let iexp = 5e-6 * (1 + 0.00421 * (tbench - 27))
end
let bias_dev = 100 * (abs(itest) / iexp - 1)
echo "vocm_move_mv = $&vocm_move"
echo "bias_dev_pct = $&bias_dev"

if vocm_move > 1
  echo "settle: output common mode still moving, no figure"
else
  if abs(bias_dev) > 10
    echo "settle: bias current off its expected value, no figure"
  else
    let err_plus = 100 * eplus
    let err_minus = 100 * eminus
    let idd = -1000 * iavg
    let offset = 1000 * (vdzero - vizero)
    let n1mv = 1000 * n1diff
    let n2mv = 1000 * n2diff
    let slope_p_max = 1e-6 * srp
    let slope_n_max = 1e-6 * srn
    echo "err_pct = $&err"
    echo "err_plus_pct = $&err_plus"
    echo "err_minus_pct = $&err_minus"
    echo "idd_ma = $&idd"
    echo "vocm_err_mv = $&vocm_err"
    echo "offset_mv = $&offset"
    echo "n1_diff_mv = $&n1mv"
    echo "n2_diff_mv = $&n2mv"
    echo "top_min_v = $&topmin"
    echo "slope_p_v_us = $&slope_p_max"
    echo "slope_n_v_us = $&slope_n_max"
  end
end
.endc
.end
