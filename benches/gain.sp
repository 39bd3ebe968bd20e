* gain: OTA DC open-loop gain at +FS and -FS
.param hold_step=0.25
.param hold_vcmfb=0.5

* Copy of sh with the loop broken at the OTA inputs. It must follow spice/sh.spice line for line
* apart from the amplifier's input nets and the break elements below it.
.subckt sh_break vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest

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
xota vdd vss gate_inp gate_inn voutp voutn vcmfb p1 p1b ib_ota1 ib_ota2 ota

* Common-mode feedback
xcmfb vdd vss voutp voutn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb

* Loop break
* Zero-volt sources run from the top plate to the gate, and the current sources inject into the gate.
vbrk_p topn gate_inp dc 0 ac 0
vbrk_n topp gate_inn dc 0 ac 0
ibrk_p 0 gate_inp dc 0 ac 0
ibrk_n 0 gate_inn dc 0 ac 0

.ends sh_break

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh_break
.include $ROOT/benches/hold_sources.inc

.control
set good_plus = 0
set good_minus = 0
save v(vdd) v(voutp) v(voutn) v(xdut.topp) v(xdut.topn) v(xdut.botp) v(xdut.botn) v(xdut.vcmfb) v(xdut.gate_inp) v(xdut.gate_inn) v(xdut.xota.vs1) i(v.xdut.vbrk_p) i(v.xdut.vbrk_n)
save @n.xdut.xota.xmt1.nsg13_lv_pmos[ids] @n.xdut.xota.xmt1.nsg13_lv_pmos[vds] @n.xdut.xota.xmt1.nsg13_lv_pmos[vdss]
save @n.xdut.xota.xm3a.nsg13_lv_pmos[vds] @n.xdut.xota.xm3a.nsg13_lv_pmos[vdss] @n.xdut.xota.xm3b.nsg13_lv_pmos[vds] @n.xdut.xota.xm3b.nsg13_lv_pmos[vdss]

foreach step 0.25 -0.25
  destroy all
  if $step gt 0
    set side = plus
  else
    set side = minus
  end
  alterparam hold_step = $step
  reset

  * run to the end of the stepped hold
  tran 0.1n 697.8n
  let k = length(time) - 1
  let cs_p = v(xdut.topp)[k] - v(xdut.botp)[k]
  let cs_n = v(xdut.topn)[k] - v(xdut.botn)[k]
  let cc_p = v(voutp)[k] - v(xdut.vcmfb)[k]
  let cc_n = v(voutn)[k] - v(xdut.vcmfb)[k]
  let vhigh = v(vdd)[k]
  let tr_inp = v(xdut.gate_inp)[k]
  let tr_inn = v(xdut.gate_inn)[k]
  let tr_op = v(voutp)[k]
  let tr_on = v(voutn)[k]
  let tr_fb = v(xdut.vcmfb)[k]
  * An instance parameter read after the transient is its value at the last time point.
  let tr_tail = @n.xdut.xota.xmt1.nsg13_lv_pmos[ids]
  echo "$side transient: inp $&tr_inp inn $&tr_inn outp $&tr_op outn $&tr_on vcmfb $&tr_fb tail $&tr_tail"
  set tr_inp = $&tr_inp
  set tr_inn = $&tr_inn
  set tr_op = $&tr_op
  set tr_on = $&tr_on
  set tr_fb = $&tr_fb
  set tr_tail = $&tr_tail

  * set phases to hold, keep the start switch open, load and close the holders
  * Closing both sense-capacitor holders would tie voutp to voutn through two sources and fix the
  * output differential at DC against the OTA's own gain, so the n-side one stays cut off.
  alter @vfbctl[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vph1[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vph1a[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vph2[pulse] = [ $&vhigh $&vhigh 0 1n 1n 1 2 ]
  alter vhcp dc = $&cs_p
  alter vhcn dc = $&cs_n
  alter vhfp dc = $&cc_p
  alter vhfn dc = $&cc_n
  alter lhcp = 1e12
  alter lhcn = 1e12
  alter lhfp = 1e12
  alter lhfn = 1e12
  alter rhcp = 1m
  alter rhcn = 1m
  alter rhfp = 1m

  * hold operating point
  op
  let op_inp = v(xdut.gate_inp)
  let op_inn = v(xdut.gate_inn)
  let op_op = v(voutp)
  let op_on = v(voutn)
  let op_fb = v(xdut.vcmfb)
  let op_tail = @n.xdut.xota.xmt1.nsg13_lv_pmos[ids]
  echo "$side op:        inp $&op_inp inn $&op_inn outp $&op_op outn $&op_on vcmfb $&op_fb tail $&op_tail"

  * compare the op with the transient
  set trusted = 1
  if abs(op_inp - $tr_inp) gt 1m | abs(op_inn - $tr_inn) gt 1m
    echo "$side: an OTA input moved more than 1 mV from the transient, no figure at this sign"
    set trusted = 0
  end
  if abs(op_op - $tr_op) gt 5m | abs(op_on - $tr_on) gt 5m | abs(op_fb - $tr_fb) gt 5m
    echo "$side: an output or vcmfb moved more than 5 mV from the transient, no figure at this sign"
    set trusted = 0
  end
  if abs(op_tail / $tr_tail - 1) gt 0.05
    echo "$side: the tail current moved more than 5% from the transient, no figure at this sign"
    set trusted = 0
  end

  * headroom of the tail and of the third-stage PMOS on the high output
  let tail_vsd = v(vdd) - v(xdut.xota.vs1)
  let tail_vds = @n.xdut.xota.xmt1.nsg13_lv_pmos[vds]
  let tail_vdss = @n.xdut.xota.xmt1.nsg13_lv_pmos[vdss]
  if $step gt 0
    let m3_vsd = v(vdd) - v(voutp)
    let m3_vds = @n.xdut.xota.xm3b.nsg13_lv_pmos[vds]
    let m3_vdss = @n.xdut.xota.xm3b.nsg13_lv_pmos[vdss]
  else
    let m3_vsd = v(vdd) - v(voutn)
    let m3_vds = @n.xdut.xota.xm3a.nsg13_lv_pmos[vds]
    let m3_vdss = @n.xdut.xota.xm3a.nsg13_lv_pmos[vdss]
  end
  echo "$side tail: vsd $&tail_vsd (model vds $&tail_vds) vdsat $&tail_vdss"
  echo "$side third stage: vsd $&m3_vsd (model vds $&m3_vds) vdsat $&m3_vdss"
  let tail_margin = 1000 * (tail_vsd - tail_vdss)
  let m3_margin = 1000 * (m3_vsd - m3_vdss)
  set tail_margin = $&tail_margin
  set m3_margin = $&m3_margin

  * differential loop, voltage injection
  alter v.xdut.vbrk_n acmag = 1
  alter v.xdut.vbrk_p acmag = -1
  ac dec 10 0.01 1g
  let tv = -(v(xdut.topp) - v(xdut.topn)) / (v(xdut.gate_inn) - v(xdut.gate_inp))
  let beta_y = (v(xdut.topp) - v(xdut.topn)) / (v(voutp) - v(voutn))
  let direct = -(v(voutp) - v(voutn)) / (v(xdut.gate_inn) - v(xdut.gate_inp))
  set vplot = $curplot

  * differential loop, current injection
  alter v.xdut.vbrk_n acmag = 0
  alter v.xdut.vbrk_p acmag = 0
  alter i.xdut.ibrk_n acmag = 1
  alter i.xdut.ibrk_p acmag = -1
  ac dec 10 0.01 1g
  alter i.xdut.ibrk_n acmag = 0
  alter i.xdut.ibrk_p acmag = 0
  let ti = -(i(v.xdut.vbrk_n) - i(v.xdut.vbrk_p)) / ((i(v.xdut.vbrk_n) + 1) - (i(v.xdut.vbrk_p) - 1))
  let tv = {$vplot}.tv
  let beta_y = {$vplot}.beta_y
  let direct = {$vplot}.direct
  let t = (tv * ti - 1) / (tv + ti + 2)

  * feedback factor with the gate's loading, beta_y (1 + T) / (1 + Tv)
  * beta_y is the return path's ratio with the gate cut away by the injection source. The gate's own
  * admittance at the break, r = (Tv - T) / (1 + T), divides it, and T / beta is then the OTA gain.
  let beta = beta_y * (1 + t) / (1 + tv)

  * list the loop by decade
  let n = 0
  while n le 110
    let fd = real(frequency[n])
    let td = db(t[n])
    let tp = 180 / pi * cph(t[n])
    let tvd = db(tv[n])
    let tid = db(ti[n])
    let bm = abs(beta[n])
    let bym = abs(beta_y[n])
    let ad = db(t[n] / beta[n])
    let od = db(direct[n])
    echo "$side $&fd Hz: T $&td dB at $&tp deg, Tv $&tvd dB, Ti $&tid dB, beta $&bm, beta_y $&bym, T/beta $&ad dB, vout/vgate $&od dB"
    let n = n + 10
  end

  * gain at 100 Hz
  let at100 = 40
  let f100 = real(frequency[at100])
  if abs(f100 / 100 - 1) gt 1e-6
    echo "$side: the sweep has no point at 100 Hz"
    set trusted = 0
  end
  let gain_db = db(t[at100] / beta[at100])
  let t_db = db(t[at100])
  let beta_mag = abs(beta[at100])
  echo "$side 100 Hz: loop gain $&t_db dB, beta $&beta_mag, gain $&gain_db dB"

  * keep the figures of a trusted op
  if $trusted
    set good_$side = 1
    set gain_$side = $&gain_db
    set m3_$side = $m3_margin
    set tail_$side = $tail_margin
  end
end

* figures
if $good_plus
  echo "gain_plus_db = $gain_plus"
  echo "m3_margin_plus_mv = $m3_plus"
  echo "tail_margin_plus_mv = $tail_plus"
end
if $good_minus
  echo "gain_minus_db = $gain_minus"
  echo "m3_margin_minus_mv = $m3_minus"
  echo "tail_margin_minus_mv = $tail_minus"
end
if $good_plus + $good_minus = 2
  let gain_worst = $gain_plus
  let gain_other = $gain_minus
  if gain_other lt gain_worst
    let gain_worst = gain_other
  end
  echo "gain_db = $&gain_worst"
end
.endc
.end
