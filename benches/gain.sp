* gain: OTA DC open-loop gain at +FS and -FS

* Inner probes
.control
set tail1 = n.xota.xmt1.nsg13_lv_pmos
set tail2 = n.xota.xmt2.nsg13_lv_nmos
set pmos_p = n.xota.xm3b.nsg13_lv_pmos
set pmos_n = n.xota.xm3a.nsg13_lv_pmos
set sink_p = n.xota.xm3sb.nsg13_lv_nmos
set sink_n = n.xota.xm3sa.nsg13_lv_nmos
.endc

* supply and the trim code of this process
.include $ROOT/spice/trim_codes.spice
vdd vdd 0 {vdd}
vt0 trim0 0 {trim_b0}
vt1 trim1 0 {trim_b1}
vt2 trim2 0 {trim_b2}
vt3 trim3 0 {trim_b3}
vit itest 0 0.6

* bias, amplifier and common-mode feedback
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
rvcm vcms vcm 50

* hold loads: the next stage, and Cs from each output to the top plate that it feeds back to
xlp voutp 0 cap_cmim w=25.77u l=25.77u
xln voutn 0 cap_cmim w=25.77u l=25.77u
xcaps inn botp inp botn sampcaps

* test sources in series with Cs, where the flip gates sit in hold
vexp voutp botp dc 0 ac 0.5
vexn voutn botn dc 0 ac -0.5

* DC servo, bench-only: it sets the input differential about the top-plate common mode so that
* the output differential is v(target), and its 1e12 H inductors leave it open in band. Its swing
* is clamped to 50 mV, because without the clamp the operating point can land on a false
* solution with both outputs near ground and the inputs tens of volts apart.
vtarget target 0 dc 0.5
bservop servop 0 v = {vcm_top} - max(-0.05, min(0.05, 100 * (v(voutp) - v(voutn) - v(target))))
bservon servon 0 v = {vcm_top} + max(-0.05, min(0.05, 100 * (v(voutp) - v(voutn) - v(target))))
lservop servop inp 1e12
lservon servon inn 1e12

* vcmfb holder, bench-only: it sets the DC level of vcmfb, which is tied only to capacitors in
* hold, so that the output common mode is vcm, and its 1e12 H inductor leaves it open in band.
* It is clamped to the rails for the same reason as the servo.
bhold hold 0 v = max(0, min({vdd}, v(ib_cmfb) + 1000 * (0.5 * (v(voutp) + v(voutn)) - v(vcm))))
lhold hold vcmfb 1e12

.control
set names = ( plus minus )
set index = 1
set swing_worst = 0
set gain_worst = 1000
set signs = 0
foreach target 0.5 -0.5
  set side = $names[$index]
  let index = $index + 1
  set index = "$&index"

  * hold operating point at this sign
  alter vtarget dc = $target
  op
  let out_p = v(voutp)
  let out_n = v(voutn)
  let in_p = v(inp)
  let in_n = v(inn)
  let fb = v(vcmfb)
  echo "$side: outputs $&out_p V and $&out_n V, inputs $&in_p V and $&in_n V, vcmfb $&fb V"
  let swing_err = 1000 * max(abs(out_p - v(vcm) - $target / 2), abs(out_n - v(vcm) + $target / 2))
  let vocm_mv = 1000 * ((out_p + out_n) / 2 - v(vcm))
  let vid_uv = 1e6 * (in_p - in_n)
  echo "output_cm_{$side}_mv = $&vocm_mv"
  echo "input_diff_{$side}_uv = $&vid_uv"
  let swing_worst = max($swing_worst, swing_err)
  set swing_worst = "$&swing_worst"

  * headroom, Vds minus Vdsat as the model reports them
  let tail1_mv = 1000 * (@{$tail1}[vds] - @{$tail1}[vdss])
  let tail2_mv = 1000 * (@{$tail2}[vds] - @{$tail2}[vdss])
  let pmos_p_mv = 1000 * (@{$pmos_p}[vds] - @{$pmos_p}[vdss])
  let pmos_n_mv = 1000 * (@{$pmos_n}[vds] - @{$pmos_n}[vdss])
  let sink_p_mv = 1000 * (@{$sink_p}[vds] - @{$sink_p}[vdss])
  let sink_n_mv = 1000 * (@{$sink_n}[vds] - @{$sink_n}[vdss])
  echo "headroom_tail1_{$side}_mv = $&tail1_mv"
  echo "headroom_tail2_{$side}_mv = $&tail2_mv"
  if $target gt 0
    echo "headroom_pmos_high_{$side}_mv = $&pmos_p_mv"
    echo "headroom_pmos_low_{$side}_mv = $&pmos_n_mv"
    echo "headroom_sink_high_{$side}_mv = $&sink_p_mv"
    echo "headroom_sink_low_{$side}_mv = $&sink_n_mv"
  else
    echo "headroom_pmos_high_{$side}_mv = $&pmos_n_mv"
    echo "headroom_pmos_low_{$side}_mv = $&pmos_p_mv"
    echo "headroom_sink_high_{$side}_mv = $&sink_n_mv"
    echo "headroom_sink_low_{$side}_mv = $&sink_p_mv"
  end

  * gain at 100 Hz, where the servo is open
  ac lin 1 100 100
  let gain = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  echo "$side: gain at 100 Hz $&gain_db dB, phase $&gain_deg degrees"
  if real(gain) gt 0
    echo "gain_{$side}_db = $&gain_db"
    let gain_worst = min($gain_worst, gain_db)
    set gain_worst = "$&gain_worst"
    let signs = $signs + 1
    set signs = "$&signs"
  else
    echo "gain: the amplifier inverts at 100 Hz at $side, no gain at this sign"
  end
end

* figures, worst of the two signs
echo "swing_err_mv = $swing_worst"
if $signs eq 2
  echo "gain_db = $gain_worst"
end
.endc
.end
