* core_gain: DC open-loop gain of the drawn core at +FS and -FS
.param vod_target=0.5

* 1e12 Ohm from every node to ground keeps the DC solution defined at the capacitor-only nodes
.option rshunt=1e12

xdut vdd 0 inp inn outp outn vcmfb vcmfb_sink vcm ib_ota1 ib_ota2 p1 p1b p2 p2b core

* supply, and the currents of the bias cell drawn out of the PMOS diodes. The sink-gate
* reference is fed inside the core by the OTA's replica.
vdd vdd 0 {vdd}
* bias currents as the trimmed constant-gm bias gives them at the bench temperature: 11.5 uA at 27 C,
* with the slopes that the trim bench measures at tt (0.35%/K below 27 C, 0.421%/K above)
biota1 ib_ota1 0 i = 11.5u * (1 + (temper < 27 ? 0.00350 : 0.00421) * (temper - 27))
biota2 ib_ota2 0 i = 11.5u * (1 + (temper < 27 ? 0.00350 : 0.00421) * (temper - 27))

* reference through 50 Ohm
vvcm vcms 0 {vcm}
rvcm vcms vcm 50

* CMFB in its hold state, phases through 100 Ohm
vp2 p2s 0 {vdd}
vp2b p2bs 0 0
vp1 p1s 0 0
vp1b p1bs 0 {vdd}
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1 p1s p1 100
rp1b p1bs p1b 100

* the common-mode loop closed between the CMFB output and the sink gates
vjoin vcmfb vcmfb_sink 0

* 1 pF load on each output
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

* DC servo. At DC the inductors close a unity loop that sets the input differential until the
* output differential is vod_target, with the inputs at vcm_top common mode. The sense
* capacitors leave vcmfb with no DC path in hold, so a second holder sets it until the output
* common mode is vcm. In band the inductors are open and the inputs take the AC drive through
* 1 F, so the loop is open for the measurement.
bsp sp 0 v={vcm_top} - 0.5 * (v(outp) - v(outn) - vod_target)
bsn sn 0 v={vcm_top} + 0.5 * (v(outp) - v(outn) - vod_target)
lsp sp inp 1e12
lsn sn inn 1e12
bcm scm 0 v=min(max(0.5 + 100 * ((v(outp) + v(outn)) / 2 - {vcm}), 0.2), 1.0)
lcm scm vcmfb 1e12
.nodeset v(outp)={vcm + vod_target / 2} v(outn)={vcm - vod_target / 2} v(inp)={vcm_top} v(inn)={vcm_top} v(vcmfb)=0.5
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1

.control
save v(inp) v(inn) v(outp) v(outn) v(vcmfb)
foreach target 0.5 -0.5
  if $target gt 0
    set side = plus
  else
    set side = minus
  end
  alterparam vod_target = $target
  reset

  * servo operating point, held to its targets as figures of their own
  op
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  let vod_err = 1000 * abs(vod - $target)
  let vocm_err = 1000 * abs(vocm - 0.6)
  let vid = 1000 * (v(inp) - v(inn))
  let op_outp = v(outp)
  let op_outn = v(outn)
  let op_inp = v(inp)
  let op_inn = v(inn)
  let op_fb = v(vcmfb)
  echo "$side op: outp $&op_outp outn $&op_outn inp $&op_inp inn $&op_inn vcmfb $&op_fb"
  set vod_err_$side = $&vod_err
  set vocm_err_$side = $&vocm_err
  set vid_$side = $&vid

  * gain at 100 Hz
  ac lin 1 100 100
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let gain_db = gain
  echo "$side 100 Hz: gain $&gain_db dB"
  set gain_$side = $&gain_db
end

* figures, each only where both signs gave their values
if $?gain_plus & $?gain_minus
  echo "gain_plus_db = $gain_plus"
  echo "gain_minus_db = $gain_minus"
  let worst = $gain_plus
  if $gain_minus lt $gain_plus
    let worst = $gain_minus
  end
  echo "gain_db = $&worst"
else
  echo "gain: a sign has no value"
end
if $?vid_plus & $?vid_minus
  echo "vid_plus_mv = $vid_plus"
  echo "vid_minus_mv = $vid_minus"
end
if $?vod_err_plus & $?vod_err_minus & $?vocm_err_plus & $?vocm_err_minus
  let servo = $vod_err_plus
  if $vod_err_minus gt servo
    let servo = $vod_err_minus
  end
  if $vocm_err_plus gt servo
    let servo = $vocm_err_plus
  end
  if $vocm_err_minus gt servo
    let servo = $vocm_err_minus
  end
  echo "servo_err_mv = $&servo"
else
  echo "servo: a sign has no operating point"
end
.endc
.end
