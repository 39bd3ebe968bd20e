* loop: hold-phase loop gain, differential and common mode
.param hold_step=0
.param hold_vcmfb=0.5

* Copy of sh with the loop broken at the OTA inputs and at vcmfb. It must follow spice/sh.spice
* line for line apart from the break elements, which tests/test_bench_copies.py checks.
.subckt sh_break vdd vss vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest
xclk vdd vss phi1 phi1a phi2 p1 p1b p1a p2 p2b clkbuf
xbias vdd vss trim0 trim1 trim2 trim3 itest ib_ota1 ib_ota2 ib_cmfb bias
xinp vinp botp p1 p1b vdd vss tgate
xinn vinn botn p1 p1b vdd vss tgate
xtopp topp vcm_top p1a vss topswitch
xtopn topn vcm_top p1a vss topswitch
xcaps topp botp topn botn sampcaps
xflipp1 botp voutp p2 p2b vdd vss tgate
xflipp2 botp voutp p2 p2b vdd vss tgate
xflipp3 botp voutp p2 p2b vdd vss tgate
xflipn1 botn voutn p2 p2b vdd vss tgate
xflipn2 botn voutn p2 p2b vdd vss tgate
xflipn3 botn voutn p2 p2b vdd vss tgate
xrst voutp voutn p1 p1b vdd vss tgate
xota vdd vss gate_inp gate_inn voutp voutn gate_fb p1 p1b ib_ota1 ib_ota2 ota
xcmfb vdd vss voutp voutn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb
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
.ends sh_break

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh_break

* equal charge kick into both outputs, off until the kick test
ikp 0 voutp pulse(0 0 5n 0.1n 0.1n 1n 1)
ikn 0 voutn pulse(0 0 5n 0.1n 0.1n 1n 1)
.include $ROOT/benches/hold_sources.inc

.control
save v(vdd) v(voutp) v(voutn) v(xdut.topp) v(xdut.topn) v(xdut.botp) v(xdut.botn) v(xdut.vcmfb) @n.xdut.xota.xmt1.nsg13_lv_pmos[ids]
tran 0.1n 697.8n

* transient's end of hold
let k = length(time) - 1
setplot tran1
let cs_p = v(xdut.topp)[k] - v(xdut.botp)[k]
let cs_n = v(xdut.topn)[k] - v(xdut.botn)[k]
let cc_p = v(voutp)[k] - v(xdut.vcmfb)[k]
let cc_n = v(voutn)[k] - v(xdut.vcmfb)[k]
let tr_inp = v(xdut.topn)[k]
let tr_inn = v(xdut.topp)[k]
let tr_op = v(voutp)[k]
let tr_on = v(voutn)[k]
let tr_fb = v(xdut.vcmfb)[k]
let tr_tail = @n.xdut.xota.xmt1.nsg13_lv_pmos[ids][k]

* phases to their hold levels, start switch open, holders to the transient's voltages,
* then the hold operating point
alter @vfbctl[pulse] = [ 0 0 0 1n 1n 1 2 ]
let vhigh = v(vdd)[k]
alter @vph1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph1a[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph2[pulse] = [ $&vhigh $&vhigh 0 1n 1n 1 2 ]
alter vhcp dc = $&tran1.cs_p
alter vhcn dc = $&tran1.cs_n
alter vhfp dc = $&tran1.cc_p
alter vhfn dc = $&tran1.cc_n
alter lhcp = 1e12
alter lhcn = 1e12
alter lhfp = 1e12
alter lhfn = 1e12
alter rhcp = 1m
alter rhcn = 1m
alter rhfp = 1m
save all @n.xdut.xota.xmt1.nsg13_lv_pmos[ids]
op
let op_inp = v(xdut.topn)
let op_inn = v(xdut.topp)
let op_op = v(voutp)
let op_on = v(voutn)
let op_fb = v(xdut.vcmfb)
let op_tail = @n.xdut.xota.xmt1.nsg13_lv_pmos[ids]
echo "transient: inp $&tran1.tr_inp inn $&tran1.tr_inn outp $&tran1.tr_op outn $&tran1.tr_on vcmfb $&tran1.tr_fb tail $&tran1.tr_tail"
echo "op:        inp $&op_inp inn $&op_inn outp $&op_op outn $&op_on vcmfb $&op_fb tail $&op_tail"
let bad_in = (abs(op_inp - tran1.tr_inp) gt 1m) | (abs(op_inn - tran1.tr_inn) gt 1m)
let bad_out = (abs(op_op - tran1.tr_op) gt 5m) | (abs(op_on - tran1.tr_on) gt 5m) | (abs(op_fb - tran1.tr_fb) gt 5m)
let bad_tail = abs(op_tail / tran1.tr_tail - 1) gt 0.05
let trusted = 1 - (bad_in | bad_out | bad_tail)
let fbop = op_fb

* differential loop, voltage injection
alter v.xdut.vbrk_p acmag = 1
alter v.xdut.vbrk_n acmag = -1
ac dec 40 1k 2g
let tv = -(v(xdut.topn) - v(xdut.topp)) / (v(xdut.gate_inp) - v(xdut.gate_inn))
alter v.xdut.vbrk_p acmag = 0
alter v.xdut.vbrk_n acmag = 0

* differential loop, current injection
alter i.xdut.ibrk_p acmag = 1
alter i.xdut.ibrk_n acmag = -1
ac dec 40 1k 2g
let ti = -(i(v.xdut.vbrk_p) - i(v.xdut.vbrk_n)) / ((i(v.xdut.vbrk_p) + 1) - (i(v.xdut.vbrk_n) - 1))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
meas ac f180 when tph=-180 fall=1
meas ac g180 find tdb when tph=-180 fall=1
meas ac t_low find tdb at=1k
alter i.xdut.ibrk_p acmag = 0
alter i.xdut.ibrk_n acmag = 0

* common-mode loop at vcmfb, voltage injection
alter v.xdut.vbrk_c acmag = 1
ac dec 40 1k 2g
let tvc = -v(xdut.vcmfb) / v(xdut.gate_fb)
alter v.xdut.vbrk_c acmag = 0

* common-mode loop, current injection
alter i.xdut.ibrk_c acmag = 1
ac dec 40 1k 2g
let tic = -i(v.xdut.vbrk_c) / (i(v.xdut.vbrk_c) + 1)
let tc = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
meas ac cm_ugf when tcdb=0 fall=1
meas ac cm_ph find tcph when tcdb=0 fall=1
meas ac cm_low find tcdb at=1k
alter i.xdut.ibrk_c acmag = 0

* held-vcmfb kick: vcmfb held at its operating point, equal charge on both outputs in hold
alter v.xdut.vhold dc = $&op1.fbop
alter r.xdut.rhold = 10
alter lhcp = 1
alter lhcn = 1
alter lhfp = 1
alter lhfn = 1
alter rhcp = 1k
alter rhcn = 1k
alter rhfp = 1k
* the same held transient without and with the kick; the unkicked run must stay flat, so that a
* drift of the held plant is not taken for the kick's response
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
meas tran kick_early max adev from=200n to=400n
meas tran kick_late max adev from=400n to=605n
let base_span = $base_span
alter r.xdut.rhold = 1e15
alter @ikp[pulse] = [ 0 0 5n 0.1n 0.1n 1n 1 ]
alter @ikn[pulse] = [ 0 0 5n 0.1n 0.1n 1n 1 ]

* figures
let pm = 180 + ac2.ph_ugf
let gmarg = -ac2.g180
let ugf_mhz = ac2.ugf / 1e6
let cm_pm = 180 + ac4.cm_ph
let flat = base_span lt 0.05 * kick_peak
let decays = (kick_peak gt 0) & (kick_early lt 0.5 * kick_peak) & ((kick_late lt kick_early) | (kick_late lt 0.02 * kick_peak))
echo "loop_low_db = $&ac2.t_low"
echo "cm_low_db = $&ac4.cm_low"
let kick_mv = 1000 * kick_peak
echo "kick_peak_mv = $&kick_mv"
if op1.trusted
  echo "pm_deg = $&pm"
  echo "gm_db = $&gmarg"
  echo "ugf_mhz = $&ugf_mhz"
  if flat & decays
    echo "cm_pm_deg = $&cm_pm"
  else
    echo "loop: the common-mode plant with vcmfb held is not shown to decay after a kick, no cm_pm_deg"
  end
else
  echo "loop: operating point differs from the transient, no figure"
end
.endc
.end
