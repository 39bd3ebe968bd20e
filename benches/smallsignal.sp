* smallsignal: the OTA's small-signal parameters in hold
.param hold_vcmfb=0.5
.include $ROOT/spice/ring.spice

* sh with the OTA and CMFB from their schematics, so that their devices keep their names
.subckt sh_leaves vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
xring vdd vss vinp vinn voutp voutn vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
+ topp topn botp botn ib_ota1 ib_ota2 p1 p1b p2 p2b ring
xota vdd vss topn topp voutp voutn vcmfb p1 p1b ib_ota1 ib_ota2 ib_cmfb ota
xcmfb vdd vss voutp voutn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb
.ends sh_leaves

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh_leaves
.include $ROOT/benches/hold_sources.inc

* Inner probes
* Each stage's a half drives n1a, n2a, nda and outn, and its b half n1b, n2b, ndb and outp.
.control
set m1a = n.xdut.xota.xm1a.nsg13_lv_pmos
set m1b = n.xdut.xota.xm1b.nsg13_lv_pmos
set m1la = n.xdut.xota.xm1la.nsg13_lv_nmos
set m1lb = n.xdut.xota.xm1lb.nsg13_lv_nmos
set m2a = n.xdut.xota.xm2a.nsg13_lv_nmos
set m2b = n.xdut.xota.xm2b.nsg13_lv_nmos
set m2da = n.xdut.xota.xm2da.nsg13_lv_pmos
set m2db = n.xdut.xota.xm2db.nsg13_lv_pmos
set m2xa = n.xdut.xota.xm2xa.nsg13_lv_pmos
set m2xb = n.xdut.xota.xm2xb.nsg13_lv_pmos
set m3a = n.xdut.xota.xm3a.nsg13_lv_pmos
set m3b = n.xdut.xota.xm3b.nsg13_lv_pmos
set m3sa = n.xdut.xota.xm3sa.nsg13_lv_nmos
set m3sb = n.xdut.xota.xm3sb.nsg13_lv_nmos
set m4a = n.xdut.xota.xm4a.nsg13_lv_pmos
set m4b = n.xdut.xota.xm4b.nsg13_lv_pmos
set m4da = n.xdut.xota.xm4da.nsg13_lv_nmos
set m4db = n.xdut.xota.xm4db.nsg13_lv_nmos
set m4xa = n.xdut.xota.xm4xa.nsg13_lv_nmos
set m4xb = n.xdut.xota.xm4xb.nsg13_lv_nmos
set cm1a = c.xdut.xota.xcm1a.c1
set cm1b = c.xdut.xota.xcm1b.c1
set cm2a = c.xdut.xota.xcm2a.c1
set cm2b = c.xdut.xota.xcm2b.c1
set tail = v(xdut.xota.vs1)
.endc

* AC grounds, bench-only: 1 F behind 1e15 Ohm, open in the transient and at DC. The deck sets a
* resistor to 1 mOhm to hold its node at AC ground while it measures a neighbouring node.
rgn1a xdut.xota.n1a gn1a 1e15
cgn1a gn1a 0 1
rgn1b xdut.xota.n1b gn1b 1e15
cgn1b gn1b 0 1
rgn2a xdut.xota.n2a gn2a 1e15
cgn2a gn2a 0 1
rgn2b xdut.xota.n2b gn2b 1e15
cgn2b gn2b 0 1
rgnda xdut.xota.nda gnda 1e15
cgnda gnda 0 1
rgndb xdut.xota.ndb gndb 1e15
cgndb gndb 0 1
rgop voutp gop 1e15
cgop gop 0 1
rgon voutn gon 1e15
cgon gon 0 1
rgtp xdut.topp gtp 1e15
cgtp gtp 0 1
rgtn xdut.topn gtn 1e15
cgtn gtn 0 1

* test currents into each pair of nodes, zero outside their own measurement
itn1a 0 xdut.xota.n1a dc 0 ac 0
itn1b 0 xdut.xota.n1b dc 0 ac 0
itn2a 0 xdut.xota.n2a dc 0 ac 0
itn2b 0 xdut.xota.n2b dc 0 ac 0
itnda 0 xdut.xota.nda dc 0 ac 0
itndb 0 xdut.xota.ndb dc 0 ac 0
itop 0 voutp dc 0 ac 0
iton 0 voutn dc 0 ac 0

.control
save v(vdd) v(voutp) v(voutn) v(xdut.topp) v(xdut.topn) v(xdut.botp) v(xdut.botn) v(xdut.vcmfb) $tail v(pp_n2a) v(pp_gpa) v(pp_n2b) v(pp_gpb)

* run to the end of the zero hold
tran 0.1n 697.8n

* read the end of hold
let k = length(time) - 1
let cs_p = v(xdut.topp)[k] - v(xdut.botp)[k]
let cs_n = v(xdut.topn)[k] - v(xdut.botn)[k]
let cc_p = v(voutp)[k] - v(xdut.vcmfb)[k]
let cc_n = v(voutn)[k] - v(xdut.vcmfb)[k]
let pp_a = v(pp_n2a)[k] - v(pp_gpa)[k]
let pp_b = v(pp_n2b)[k] - v(pp_gpb)[k]
let pp_low = min(min(v(pp_n2a)[k], v(pp_gpa)[k]), min(v(pp_n2b)[k], v(pp_gpb)[k]))
set pp_found = 1
if pp_low < 0.1
  set pp_found = 0
  echo "smallsignal: no push-pull gate under any of its names, no operating-point figures"
end
let tr_inp = v(xdut.topn)[k]
let tr_inn = v(xdut.topp)[k]
let tr_op = v(voutp)[k]
let tr_on = v(voutn)[k]
let tr_fb = v(xdut.vcmfb)[k]
let tail_all = $tail
let tr_tail = tail_all[k]
set tranplot = $curplot

* hold the phases and the capacitor voltages
let vhigh = v(vdd)[k]
alter @vph1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph1a[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph2[pulse] = [ $&vhigh $&vhigh 0 1n 1n 1 2 ]
alter @vfbctl[pulse] = [ 0 0 0 1n 1n 1 2 ]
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
if $pp_found > 0
  alter vhpa dc = $&pp_a
  alter vhpb dc = $&pp_b
  alter lhpa = 1e12
  alter lhpb = 1e12
  alter rhpa = 1m
  alter rhpb = 1m
end

* compare the operating point with the transient
save all
op
let tr_inp = {$tranplot}.tr_inp
let tr_inn = {$tranplot}.tr_inn
let tr_op = {$tranplot}.tr_op
let tr_on = {$tranplot}.tr_on
let tr_fb = {$tranplot}.tr_fb
let tr_tail = {$tranplot}.tr_tail
let op_inp = v(xdut.topn)
let op_inn = v(xdut.topp)
let op_op = v(voutp)
let op_on = v(voutn)
let op_fb = v(xdut.vcmfb)
let op_tail = $tail
echo "transient: inp $&tr_inp inn $&tr_inn outp $&tr_op outn $&tr_on vcmfb $&tr_fb tail node $&tr_tail"
echo "op:        inp $&op_inp inn $&op_inn outp $&op_op outn $&op_on vcmfb $&op_fb tail node $&op_tail"
let dev_in = 1000 * max(abs(op_inp - tr_inp), abs(op_inn - tr_inn))
let dev_out = 1000 * max(max(abs(op_op - tr_op), abs(op_on - tr_on)), abs(op_fb - tr_fb))
let dev_vs1 = 1000 * abs(op_tail - tr_tail)
if $pp_found > 0
  echo "op_in_mv = $&dev_in"
  echo "op_out_mv = $&dev_out"
  echo "op_vs1_mv = $&dev_vs1"
end

* Read the devices at the operating point, the mean of the two halves. Each stage's noise is the
* drain noise of the devices on its output (pair and loads), white and flicker at 1 Hz.
let gm1 = (@{$m1a}[gm] + @{$m1b}[gm]) / 2
let gm2 = (@{$m2a}[gm] + @{$m2b}[gm]) / 2
let gm3 = (@{$m3a}[gm] + @{$m3b}[gm]) / 2
let gm4 = (@{$m4a}[gm] + @{$m4b}[gm]) / 2
let psd1 = (@{$m1a}[sid] + @{$m1la}[sid] + @{$m1b}[sid] + @{$m1lb}[sid]) / 2
let psd2 = (@{$m2a}[sid] + @{$m2da}[sid] + @{$m2xa}[sid] + @{$m2b}[sid] + @{$m2db}[sid] + @{$m2xb}[sid]) / 2
let psd3 = (@{$m3a}[sid] + @{$m3sa}[sid] + @{$m3b}[sid] + @{$m3sb}[sid]) / 2
let psd4 = (@{$m4a}[sid] + @{$m4da}[sid] + @{$m4xa}[sid] + @{$m4b}[sid] + @{$m4db}[sid] + @{$m4xb}[sid]) / 2
let flicker1 = (@{$m1a}[sfl] + @{$m1la}[sfl] + @{$m1b}[sfl] + @{$m1lb}[sfl]) / 2
let flicker2 = (@{$m2a}[sfl] + @{$m2da}[sfl] + @{$m2xa}[sfl] + @{$m2b}[sfl] + @{$m2db}[sfl] + @{$m2xb}[sfl]) / 2
let flicker3 = (@{$m3a}[sfl] + @{$m3sa}[sfl] + @{$m3b}[sfl] + @{$m3sb}[sfl]) / 2
let flicker4 = (@{$m4a}[sfl] + @{$m4da}[sfl] + @{$m4xa}[sfl] + @{$m4b}[sfl] + @{$m4db}[sfl] + @{$m4xb}[sfl]) / 2
let cm1 = (@{$cm1a}[capacitance] + @{$cm1b}[capacitance]) / 2
let cm2 = (@{$cm2a}[capacitance] + @{$cm2b}[capacitance]) / 2
set gm1_text = "$&gm1"
set gm2_text = "$&gm2"
set gm3_text = "$&gm3"
set gm4_text = "$&gm4"
set psd1_text = "$&psd1"
set psd2_text = "$&psd2"
set psd3_text = "$&psd3"
set psd4_text = "$&psd4"
set flicker1_text = "$&flicker1"
set flicker2_text = "$&flicker2"
set flicker3_text = "$&flicker3"
set flicker4_text = "$&flicker4"
set cm1_text = "$&cm1"
set cm2_text = "$&cm2"

* Beta, the top plates over the outputs, as the noise bench reads it: the plateau above the
* unity-gain frequency, where the first stage no longer multiplies its gate-drain capacitance.
alter itop acmag = 1
alter iton acmag = -1
ac dec 20 10meg 1g
let beta_ac = mag((v(xdut.topp) - v(xdut.topn)) / (v(voutp) - v(voutn)))
let beta = vecmax(beta_ac)
set beta_text = "$&beta"
alter itop acmag = 0
alter iton acmag = 0

* Node admittances at 100 kHz, driven differentially with the neighbouring nodes at AC ground.
* Cm1 (in series with Rz) and Cm2 then lie from the node to ground and are taken off its
* capacitance, since the transfer functions carry them apart.

* first-stage outputs, with the inputs, second-stage outputs and outputs grounded
alter rgtp = 1m
alter rgtn = 1m
alter rgn2a = 1m
alter rgn2b = 1m
alter rgop = 1m
alter rgon = 1m
alter itn1a acmag = 1
alter itn1b acmag = -1
ac lin 1 100k 100k
let y = 2 / (v(xdut.xota.n1a) - v(xdut.xota.n1b))
let go1 = real(y)
let c1 = imag(y) / (2 * pi * 100k) - $cm1_text
set go1_text = "$&go1"
set c1_text = "$&c1"
alter itn1a acmag = 0
alter itn1b acmag = 0
alter rgtp = 1e15
alter rgtn = 1e15

* second-stage outputs, with the first-stage outputs, DFC outputs and outputs grounded
alter rgn2a = 1e15
alter rgn2b = 1e15
alter rgn1a = 1m
alter rgn1b = 1m
alter rgnda = 1m
alter rgndb = 1m
alter itn2a acmag = 1
alter itn2b acmag = -1
ac lin 1 100k 100k
let y = 2 / (v(xdut.xota.n2a) - v(xdut.xota.n2b))
let go2 = real(y)
let c2 = imag(y) / (2 * pi * 100k) - $cm2_text
set go2_text = "$&go2"
set c2_text = "$&c2"
alter itn2a acmag = 0
alter itn2b acmag = 0

* outputs, with the first- and second-stage outputs grounded and the inputs free, so that the
* load holds Cs in series with the input capacitance
alter rgnda = 1e15
alter rgndb = 1e15
alter rgop = 1e15
alter rgon = 1e15
alter rgn2a = 1m
alter rgn2b = 1m
alter itop acmag = 1
alter iton acmag = -1
ac lin 1 100k 100k
let y = 2 / (v(voutp) - v(voutn))
let go3 = real(y)
let cl = imag(y) / (2 * pi * 100k) - $cm1_text
set go3_text = "$&go3"
set cl_text = "$&cl"
alter itop acmag = 0
alter iton acmag = 0

* DFC outputs, with the second-stage outputs grounded
alter rgn1a = 1e15
alter rgn1b = 1e15
alter itnda acmag = 1
alter itndb acmag = -1
ac lin 1 100k 100k
let y = 2 / (v(xdut.xota.nda) - v(xdut.xota.ndb))
let go4 = real(y)
let c4 = imag(y) / (2 * pi * 100k) - $cm2_text
set go4_text = "$&go4"
set c4_text = "$&c4"
alter itnda acmag = 0
alter itndb acmag = 0

* hand the parameters to the post script
echo "# smallsignal bench parameters, SI units" > smallsignal.dat
echo "gm1 = $gm1_text" >> smallsignal.dat
echo "go1 = $go1_text" >> smallsignal.dat
echo "c1 = $c1_text" >> smallsignal.dat
echo "psd1 = $psd1_text" >> smallsignal.dat
echo "flicker1 = $flicker1_text" >> smallsignal.dat
echo "gm2 = $gm2_text" >> smallsignal.dat
echo "go2 = $go2_text" >> smallsignal.dat
echo "c2 = $c2_text" >> smallsignal.dat
echo "psd2 = $psd2_text" >> smallsignal.dat
echo "flicker2 = $flicker2_text" >> smallsignal.dat
echo "gm3 = $gm3_text" >> smallsignal.dat
echo "go3 = $go3_text" >> smallsignal.dat
echo "cl = $cl_text" >> smallsignal.dat
echo "psd3 = $psd3_text" >> smallsignal.dat
echo "flicker3 = $flicker3_text" >> smallsignal.dat
echo "gm4 = $gm4_text" >> smallsignal.dat
echo "go4 = $go4_text" >> smallsignal.dat
echo "c4 = $c4_text" >> smallsignal.dat
echo "psd4 = $psd4_text" >> smallsignal.dat
echo "flicker4 = $flicker4_text" >> smallsignal.dat
echo "cm1 = $cm1_text" >> smallsignal.dat
echo "cm2 = $cm2_text" >> smallsignal.dat
echo "beta = $beta_text" >> smallsignal.dat
.endc
.end
