* Hold-phase sources, loads and DC holders around xdut

* 1e12 Ohm from every node to ground, a fraction of a pA at these levels: without it the
* transient stops at its first steps at ss_cold with the holders and loop breaks in place
.option rshunt=1e12
.include $ROOT/spice/trim_codes.spice

* supply and the trim code of this process
vdd vdd 0 {vdd}
vt0 trim0 0 {trim_b0}
vt1 trim1 0 {trim_b1}
vt2 trim2 0 {trim_b2}
vt3 trim3 0 {trim_b3}
vit itest 0 0.6

* phases, which a deck sets to their hold levels by alter after its transient
.include $ROOT/benches/phases.inc

* references through 50 Ohm
vvcm vcms 0 {vcm}
vvct vcts 0 {vcm_top}
rvcm vcms vcm 50
rvct vcts vcm_top 50

* inputs through 50 Ohm: six periods of pre-roll, then holds of zero, +FS and -FS that end at
* 697.8 ns, 797.8 ns and 897.8 ns
vinps vinps 0 pwl(0 {vcm} 660n {vcm} 660.2n {vcm+0.25} 760n {vcm+0.25} 760.2n {vcm-0.25})
vinns vinns 0 pwl(0 {vcm} 660n {vcm} 660.2n {vcm-0.25} 760n {vcm-0.25} 760.2n {vcm+0.25})
rinp vinps vinp 50
rinn vinns vinn 50

* next-stage loads
xlp voutp 0 cap_cmim w=25.77u l=25.77u
xln voutn 0 cap_cmim w=25.77u l=25.77u

* DC holders across each Cs (top minus bottom) and each CMFB sense capacitor (output minus vcmfb).
* Bench-only: 1e12 H is open in band and noiseless. Each holder is cut off by 1e15 Ohm and its
* inductor is 1 nH during the transient, because ngspice stops at the first time steps with a
* 1e12 H holder in place, and with 1 H at ff, 1.32 V, -40 C and slow passives; the deck sets
* 1e12 H and closes the holders (alter rh... = 1m) before its operating point. Close only one of the two sense-capacitor holders: both would fix the output
* differential at DC against the OTA's own loop.
rhcp xdut.topp xhcp 1e15
lhcp xhcp hcp 1n
vhcp hcp xdut.botp {vcm_top-vcm}
rhcn xdut.topn xhcn 1e15
lhcn xhcn hcn 1n
vhcn hcn xdut.botn {vcm_top-vcm}
rhfp voutp xhfp 1e15
lhfp xhfp hfp 1n
vhfp hfp xdut.vcmfb 0
rhfn voutn xhfn 1e15
lhfn xhfn hfn 1n
vhfn hfn xdut.vcmfb 0

* DC holders across the push-pull coupling capacitors (second-stage output minus push-pull gate),
* whose gates float in hold. Bench-only. The nodes are xota.n2a and xota.gpa in the core's
* schematic, xota_n2a and xota_gpa once it is extracted, and the OTA's own in the leaves'
* sample-and-hold, so each is tied by a 0 V source from every one of its names to a bench node. A
* name that the netlist lacks is a node of its own, tied to nothing else.
vpa_n1 xdut.xcore.xota.n2a pp_n2a 0
vpa_n2 xdut.xcore.xota_n2a pp_n2a 0
vpa_n3 xdut.xota.n2a pp_n2a 0
vpa_g1 xdut.xcore.xota.gpa pp_gpa 0
vpa_g2 xdut.xcore.xota_gpa pp_gpa 0
vpa_g3 xdut.xota.gpa pp_gpa 0
vpb_n1 xdut.xcore.xota.n2b pp_n2b 0
vpb_n2 xdut.xcore.xota_n2b pp_n2b 0
vpb_n3 xdut.xota.n2b pp_n2b 0
vpb_g1 xdut.xcore.xota.gpb pp_gpb 0
vpb_g2 xdut.xcore.xota_gpb pp_gpb 0
vpb_g3 xdut.xota.gpb pp_gpb 0
rhpa pp_n2a xhpa 1e15
lhpa xhpa hpa 1n
vhpa hpa pp_gpa 0
rhpb pp_n2b xhpb 1e15
lhpb xhpb hpb 1n
vhpb hpb pp_gpb 0

* vcmfb is tied only to capacitors until the holders close, so a bench-only switch sets it at
* t = 0 and opens 1 ns into the transient; the deck keeps it open afterwards
vfbstart fbstart 0 {hold_vcmfb}
sfbstart xdut.vcmfb fbstart fbctl 0 sw_start
vfbctl fbctl 0 pulse(1 0 1n 0.1n 0.1n 1 2)
.model sw_start sw vt=0.5 ron=100 roff=1e12
