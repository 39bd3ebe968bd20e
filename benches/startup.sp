* bias start-up
.include $ROOT/spice/trim_codes.spice

* supply ramp case, trim code of this process
vsa vdda 0 pwl(0 0 1u {vdd})
xa vdda 0 ta0 ta1 ta2 ta3 ita oa1 oa2 bias
vta0 sa0 0 pwl(0 0 1u {trim_b0})
vta1 sa1 0 pwl(0 0 1u {trim_b1})
vta2 sa2 0 pwl(0 0 1u {trim_b2})
vta3 sa3 0 pwl(0 0 1u {trim_b3})
rta0 sa0 ta0 50
rta1 sa1 ta1 50
rta2 sa2 ta2 50
rta3 sa3 ta3 50
vita ita1 0 0.6
rita ita ita1 50
xla1 oa1 oa1 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2
xla2 oa2 oa2 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2

* release case
vsb vddb 0 {vdd}
xb vddb 0 tb0 tb1 tb2 tb3 itb ob1 ob2 bias
vtb0 sb0 0 {trim_b0}
vtb1 sb1 0 {trim_b1}
vtb2 sb2 0 {trim_b2}
vtb3 sb3 0 {trim_b3}
rtb0 sb0 tb0 50
rtb1 sb1 tb1 50
rtb2 sb2 tb2 50
rtb3 sb3 tb3 50
vitb itb1 0 0.6
ritb itb itb1 50
xlb1 ob1 ob1 vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2
xlb2 ob2 ob2 vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2

* The operating point is solved with the core gates of xb held here and released at t = 0.
* uic is not used because it starts every other node at 0 V, which steps the supply across
* the junctions and kicks the core out of its zero state.
.ic v(xb.vn)=0 v(xb.vp)={vdd}

.control
save i(vita) i(vitb) v(xb.vn) v(xb.vp) v(vddb)
tran 2n 20u
let half = 2.5e-6
let window = 20
let ramp = i(vita)
let release = i(vitb)

* check the zero state at t = 0
let vn0 = v(xb.vn)[0]
let vp0 = v(xb.vp)[0]
let vdd0 = v(vddb)[0]
let ib0 = release[0]
echo "startup: release state at t = 0: vn $&vn0 V, vp $&vp0 V, itest $&ib0 A"
let held = (vn0 lt 0.05) & (vp0 gt vdd0 - 0.05) & (abs(ib0) lt 0.05u)

* time each case to half the nominal current
let ramp_max = vecmax(ramp)
let release_max = vecmax(release)
if ramp_max ge half
  meas tran t_ramp_s when ramp=2.5e-6 rise=1
  let t_ramp_us = t_ramp_s * 1e6
else
  echo "startup: ramp case below 2.5 uA at 20 us"
  let t_ramp_us = window
end
if release_max ge half
  meas tran t_release_s when release=2.5e-6 rise=1
  let t_release_us = t_release_s * 1e6
else
  echo "startup: release case below 2.5 uA at 20 us"
  let t_release_us = window
end

* report the worse case, and whether the release case started from the zero state
let t_us = max(t_ramp_us, t_release_us)
echo "t_ramp_us = $&t_ramp_us"
echo "t_release_us = $&t_release_us"
echo "t_us = $&t_us"
echo "release_held = $&held"
if held eq 0
  echo "startup: the release case did not start from the zero state"
end
.endc
.end
