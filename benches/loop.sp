* loop: hold-phase loop gain, differential and common mode
.param hold_vcmfb=0.5
.include $ROOT/spice/ring.spice

* sh with the loop broken at the OTA inputs and at vcmfb
.subckt sh_loop vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
xring vdd vss vinp vinn voutp voutn vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
+ topp topn botp botn ib_ota1 ib_ota2 p1 p1b p2 p2b ring
xcore vdd vss gate_inp gate_inn voutp voutn vcmfb gate_fb vcm ib_ota1 ib_ota2 p1 p1b p2 p2b core

* break: zero-volt sources from the driving side to the gate side, current injection into the gate side
vbrk_p topn gate_inp dc 0 ac 0
vbrk_n topp gate_inn dc 0 ac 0
ibrk_p 0 gate_inp dc 0 ac 0
ibrk_n 0 gate_inn dc 0 ac 0
vbrk_c vcmfb gate_fb dc 0 ac 0
ibrk_c 0 gate_fb dc 0 ac 0

* held-vcmfb switch for the kick test, open until the deck closes it
rhold gate_fb fbfix 1e15
vhold fbfix 0 dc 0
.ends sh_loop

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh_loop

* Inner probes
* The drawn core's devices lose their names in extraction, so the first-stage tail is held by its
* common-source node: with the inputs within 1 mV, 1 mV there keeps the tail within about 4%. Its
* probe, under both of the core's names, is the noise bench's; the deck checks it after its transient.
.include $ROOT/benches/tail_probe.inc
.control
set tail = v(tail_probe)
.endc

* equal charge kick into both outputs, off until the kick test
ikp 0 voutp pulse(0 0 5n 0.1n 0.1n 1n 1)
ikn 0 voutn pulse(0 0 5n 0.1n 0.1n 1n 1)
.include $ROOT/benches/hold_sources.inc

.control
save v(vdd) v(voutp) v(voutn) v(xdut.topp) v(xdut.topn) v(xdut.botp) v(xdut.botn) v(xdut.vcmfb) $tail v(tail_sch) v(pp_n2a) v(pp_gpa) v(pp_n2b) v(pp_gpb)
tran 0.1n 897.8n
set tranplot = $curplot
let tran_end = time[length(time) - 1]
set tran_ok = 1
if tran_end < 897.7e-9
  set tran_ok = 0
  echo "loop: the transient stopped at $&tran_end s, before the end of the -FS hold, no figures"
end
let tail_v = $tail
let probe_sch = vecmax(abs(v(tail_sch)))
let probe_ext = vecmax(abs(v(tail_probe) - v(tail_sch)))
set tail_found = 1
if min(probe_sch, probe_ext) ge 1e-6 or max(probe_sch, probe_ext) le 0.1
  set tail_found = 0
  echo "loop: the tail probes read up to $&probe_sch V and $&probe_ext V, not one node of the core, no op_vs1_mv"
end
let cs_p = v(xdut.topp) - v(xdut.botp)
let cs_n = v(xdut.topn) - v(xdut.botn)
let cc_p = v(voutp) - v(xdut.vcmfb)
let cc_n = v(voutn) - v(xdut.vcmfb)
let pp_a = v(pp_n2a) - v(pp_gpa)
let pp_b = v(pp_n2b) - v(pp_gpb)

* set the phases to their hold levels and keep the start switch open
let vhigh = v(vdd)[length(time) - 1]
alter @vfbctl[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph1a[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph2[pulse] = [ $&vhigh $&vhigh 0 1n 1n 1 2 ]
save all

* break the loop after the zero, +FS and -FS holds, keeping the worst of each figure
set names = ( zero plus minus )
set index = 1
set found_ugf = 0
set found_f180 = 0
set found_cm = 0
set op_in = 0
set op_out = 0
set op_vs1 = 0
set pp_found = 1
set pm_worst = 360
set gm_worst = 1000
set ugf_low = 1e12
set cm_worst = 360
set decay_worst = 0
foreach end_time 697.8n 797.8n 897.8n
  set hold = $names[$index]
  let index = $index + 1
  set index = "$&index"

  * read the transient at the end of this hold
  setplot $tranplot
  meas tran end_cs_p find cs_p at=$end_time
  meas tran end_cs_n find cs_n at=$end_time
  meas tran end_cc_p find cc_p at=$end_time
  meas tran end_cc_n find cc_n at=$end_time
  meas tran end_pp_a find pp_a at=$end_time
  meas tran end_pp_b find pp_b at=$end_time
  meas tran end_pp_n2a find v(pp_n2a) at=$end_time
  meas tran end_pp_gpa find v(pp_gpa) at=$end_time
  meas tran end_pp_n2b find v(pp_n2b) at=$end_time
  meas tran end_pp_gpb find v(pp_gpb) at=$end_time
  meas tran end_inp find v(xdut.topn) at=$end_time
  meas tran end_inn find v(xdut.topp) at=$end_time
  meas tran end_op find v(voutp) at=$end_time
  meas tran end_on find v(voutn) at=$end_time
  meas tran end_fb find v(xdut.vcmfb) at=$end_time
  meas tran end_tail find tail_v at=$end_time
  set tr_inp = "$&end_inp"
  set tr_inn = "$&end_inn"
  set tr_op = "$&end_op"
  set tr_on = "$&end_on"
  set tr_fb = "$&end_fb"
  set tr_tail = "$&end_tail"

  * close the holders at the transient's voltages
  alter vhcp dc = $&end_cs_p
  alter vhcn dc = $&end_cs_n
  alter vhfp dc = $&end_cc_p
  alter vhfn dc = $&end_cc_n
  alter lhcp = 1e12
  alter lhcn = 1e12
  alter lhfp = 1e12
  alter lhfn = 1e12
  alter rhcp = 1m
  alter rhcn = 1m
  alter rhfp = 1m
  let pp_low = min(min(end_pp_n2a, end_pp_gpa), min(end_pp_n2b, end_pp_gpb))
  if pp_low < 0.1
    set pp_found = 0
    echo "loop: no push-pull gate under any of its names after the $hold hold, no operating-point figures"
  else
    alter vhpa dc = $&end_pp_a
    alter vhpb dc = $&end_pp_b
    alter lhpa = 1e12
    alter lhpb = 1e12
    alter rhpa = 1m
    alter rhpb = 1m
  end

  * compare the hold operating point with the transient
  op
  let op_inp = v(xdut.topn)
  let op_inn = v(xdut.topp)
  let op_op = v(voutp)
  let op_on = v(voutn)
  let op_fb = v(xdut.vcmfb)
  let op_tail_v = $tail
  echo "$hold transient: inp $tr_inp inn $tr_inn outp $tr_op outn $tr_on vcmfb $tr_fb tail node $tr_tail"
  echo "$hold op:        inp $&op_inp inn $&op_inn outp $&op_op outn $&op_on vcmfb $&op_fb tail node $&op_tail_v"
  let dev_in = 1000 * max(abs(op_inp - $tr_inp), abs(op_inn - $tr_inn))
  let dev_out = 1000 * max(max(abs(op_op - $tr_op), abs(op_on - $tr_on)), abs(op_fb - $tr_fb))
  let dev_vs1 = 1000 * abs(op_tail_v - $tr_tail)
  let op_in = max($op_in, dev_in)
  let op_out = max($op_out, dev_out)
  let op_vs1 = max($op_vs1, dev_vs1)
  set op_in = "$&op_in"
  set op_out = "$&op_out"
  set op_vs1 = "$&op_vs1"
  set fbop = "$&op_fb"

  * differential loop, voltage injection
  alter v.xdut.vbrk_p acmag = 1
  alter v.xdut.vbrk_n acmag = -1
  ac dec 40 1k 2g
  set vplot = $curplot
  let tv = -(v(xdut.topn) - v(xdut.topp)) / (v(xdut.gate_inp) - v(xdut.gate_inn))
  alter v.xdut.vbrk_p acmag = 0
  alter v.xdut.vbrk_n acmag = 0

  * differential loop, current injection
  alter i.xdut.ibrk_p acmag = 1
  alter i.xdut.ibrk_n acmag = -1
  ac dec 40 1k 2g
  let ti = -(i(v.xdut.vbrk_p) - i(v.xdut.vbrk_n)) / ((i(v.xdut.vbrk_p) + 1) - (i(v.xdut.vbrk_n) - 1))
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  wrdata loop_{$hold}.dat tdb tph
  alter i.xdut.ibrk_p acmag = 0
  alter i.xdut.ibrk_n acmag = 0

  * margins, where the loop crosses unity and -180 degrees
  let ugf = -1
  let ph_ugf = 0
  let f180 = -1
  let g180 = 0
  meas ac ugf when tdb=0 fall=1
  meas ac ph_ugf find tph when tdb=0 fall=1
  meas ac f180 when tph=-180 fall=1
  meas ac g180 find tdb when tph=-180 fall=1
  meas ac t_low find tdb at=1k
  echo "loop_low_{$hold}_db = $&t_low"
  if ugf gt 0
    let pm = 180 + ph_ugf
    let ugf_mhz = ugf / 1e6
    echo "pm_{$hold}_deg = $&pm"
    echo "ugf_{$hold}_mhz = $&ugf_mhz"
    let pm_worst = min($pm_worst, pm)
    let ugf_low = min($ugf_low, ugf_mhz)
    set pm_worst = "$&pm_worst"
    set ugf_low = "$&ugf_low"
    let found_ugf = $found_ugf + 1
    set found_ugf = "$&found_ugf"
  else
    echo "loop: the loop gain after the $hold hold does not cross 0 dB below 2 GHz"
  end
  if f180 gt 0
    let gmarg = -g180
    echo "gm_{$hold}_db = $&gmarg"
    let gm_worst = min($gm_worst, gmarg)
    set gm_worst = "$&gm_worst"
    let found_f180 = $found_f180 + 1
    set found_f180 = "$&found_f180"
  else
    echo "loop: the loop phase after the $hold hold does not reach -180 degrees below 2 GHz"
  end

  * common-mode loop at vcmfb, voltage injection
  alter v.xdut.vbrk_c acmag = 1
  ac dec 40 1k 2g
  set vplot = $curplot
  let tvc = -v(xdut.vcmfb) / v(xdut.gate_fb)
  alter v.xdut.vbrk_c acmag = 0

  * common-mode loop, current injection
  alter i.xdut.ibrk_c acmag = 1
  ac dec 40 1k 2g
  let tic = -i(v.xdut.vbrk_c) / (i(v.xdut.vbrk_c) + 1)
  let tc = ({$vplot}.tvc * tic - 1) / ({$vplot}.tvc + tic + 2)
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  alter i.xdut.ibrk_c acmag = 0
  let cm_ugf = -1
  let cm_ph = 0
  meas ac cm_ugf when tcdb=0 fall=1
  meas ac cm_ph find tcph when tcdb=0 fall=1
  meas ac cm_low find tcdb at=1k
  echo "cm_low_{$hold}_db = $&cm_low"
  if cm_ugf gt 0
    let cm_pm = 180 + cm_ph
    echo "cm_pm_{$hold}_deg = $&cm_pm"
    let cm_worst = min($cm_worst, cm_pm)
    set cm_worst = "$&cm_worst"
    let found_cm = $found_cm + 1
    set found_cm = "$&found_cm"
  else
    echo "loop: the common-mode loop gain after the $hold hold does not cross 0 dB below 2 GHz"
  end

  * held-vcmfb kick: vcmfb held at its operating point, equal charge on both outputs in hold
  * The same held transient runs without the kick first, and its own drift counts against the
  * decay, so that a drifting held plant is never taken for a decaying kick.
  alter v.xdut.vhold dc = $fbop
  alter r.xdut.rhold = 10
  alter lhcp = 1
  alter lhcn = 1
  alter lhfp = 1
  alter lhfn = 1
  alter rhcp = 1k
  alter rhcn = 1k
  alter rhfp = 1k
  alter lhpa = 1
  alter lhpb = 1
  alter rhpa = 1k
  alter rhpb = 1k
  tran 0.1n 605n
  let vo = (v(voutp) + v(voutn)) / 2
  meas tran base_avg avg vo from=5n to=605n
  meas tran base_max max vo from=5n to=605n
  meas tran base_min min vo from=5n to=605n
  set base_avg = "$&base_avg"
  let span = base_max - base_min
  set base_span = "$&span"
  alter @ikp[pulse] = [ 0 100u 5n 0.1n 0.1n 1n 1 ]
  alter @ikn[pulse] = [ 0 100u 5n 0.1n 0.1n 1n 1 ]
  tran 0.1n 605n
  let dev = (v(voutp) + v(voutn)) / 2 - $base_avg
  let adev = abs(dev)
  meas tran kick_peak max dev from=5n to=20n
  meas tran kick_late max adev from=400n to=605n
  let kick_mv = 1000 * kick_peak
  let decay = 100 * (kick_late + $base_span) / kick_peak
  echo "kick_peak_{$hold}_mv = $&kick_mv"
  echo "kick_decay_{$hold}_pct = $&decay"
  let decay_worst = max($decay_worst, decay)
  set decay_worst = "$&decay_worst"
  alter r.xdut.rhold = 1e15
  alter @ikp[pulse] = [ 0 0 5n 0.1n 0.1n 1n 1 ]
  alter @ikn[pulse] = [ 0 0 5n 0.1n 0.1n 1n 1 ]
end

* figures, worst of the three holds, when the transient reached the end of the holds
if $tran_ok eq 0
  set pp_found = 0
  set found_ugf = 0
  set found_f180 = 0
  set found_cm = 0
end
if $pp_found > 0
  echo "op_in_mv = $op_in"
  echo "op_out_mv = $op_out"
  if $tail_found > 0
    echo "op_vs1_mv = $op_vs1"
  end
end
if $tran_ok > 0
  echo "kick_decay_pct = $decay_worst"
end
if $found_ugf eq 3
  echo "pm_deg = $pm_worst"
  echo "ugf_mhz = $ugf_low"
end
if $found_f180 eq 3
  echo "gm_db = $gm_worst"
end
if $found_cm eq 3
  echo "cm_pm_deg = $cm_worst"
end
.endc
.end
