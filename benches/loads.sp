* loads: one stable state of the cross-coupled loads
* The OTA is biased as in hold with its inputs at the top-plate common mode. A differential current
* is swept into the second-stage outputs and then into the DFC outputs, up and back down. A load
* with two stable states shows a negative differential resistance or a different path back.

xdut vdd 0 inp inn outp outn vcmfb rst rst_b ib_ota1 ib_ota2 ib_cmfb ota

* supply, hold-phase resets and the bias currents that the bias cell gives
vdd vdd 0 {vdd}
vrst rst 0 0
vrstb rst_b 0 {vdd}
ib1 ib_ota1 0 11.5u
ib2 ib_ota2 0 11.5u

* inputs at the top-plate common mode, outputs held at the output common mode
vinp inp 0 {vcm_top}
vinn inn 0 {vcm_top}
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vfb vcmfb 0 0.5

* bench diode on the replica output, in place of the CMFB's reference
xref ib_cmfb ib_cmfb 0 0 sg13_lv_nmos w=1.35u l=1u ng=1

* floating test currents, pushed out of one side into the other
itest2 xdut.n2b xdut.n2a dc 0
itestd xdut.ndb xdut.nda dc 0

.control
* sweep each pair up and back down
dc itest2 -60u 60u 0.5u
let up2 = v(xdut.n2a) - v(xdut.n2b)
dc itest2 60u -60u -0.5u
let down2 = v(xdut.n2a) - v(xdut.n2b)
dc itestd -40u 40u 0.5u
let upd = v(xdut.nda) - v(xdut.ndb)
dc itestd 40u -40u -0.5u
let downd = v(xdut.nda) - v(xdut.ndb)

* smallest differential resistance within 10 uA of zero test current, and the largest gap between
* the paths
foreach pair 2 4
  if $pair eq 2
    let up = dc1.up2
    let down = dc2.down2
  else
    let up = dc3.upd
    let down = dc4.downd
  end
  let n = length(up)
  let rmin = 1e12
  let gap = 0
  let k = 1
  while k lt n
    if abs(k - (n - 1) / 2) le 20
      let r = (up[k] - up[k - 1]) / 0.5u
      if r lt rmin
        let rmin = r
      end
    end
    let back = abs(up[k] - down[n - 1 - k])
    if back gt gap
      let gap = back
    end
    let k = k + 1
  end
  let rmin_k = rmin / 1000
  let gap_mv = 1000 * gap
  if $pair eq 2
    echo "n2_rmin_kohm = $&rmin_k"
    echo "n2_path_gap_mv = $&gap_mv"
  else
    echo "nd_rmin_kohm = $&rmin_k"
    echo "nd_path_gap_mv = $&gap_mv"
  end
end
.endc
.end
