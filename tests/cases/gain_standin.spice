* Stand-ins for the gain deck's cells: an ideal amplifier with real devices at its probes

* gain at a positive and at a negative input differential
.param a_plus=1e4 a_minus=3162.2777

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1p
.ends cap_cmim

.subckt sampcaps topp botp topn botn
cp topp botp 1p
cn topn botn 1p
.ends sampcaps

.subckt bias vdd vss trim0 trim1 trim2 trim3 itest ib_ota1 ib_ota2
rt0 trim0 vss 1e12
rt1 trim1 vss 1e12
rt2 trim2 vss 1e12
rt3 trim3 vss 1e12
rit itest vss 1meg
r1 ib_ota1 vdd 100k
r2 ib_ota2 vdd 100k
.ends bias

.subckt cmfb vdd vss outp outn vcmfb vcm ib_cmfb p1 p1b p2 p2b
cop outp vss 100f
con outn vss 100f
cfb vcmfb vss 100f
rvcm vcm vss 1e12
.ends cmfb

* Differential output from the input differential, common mode falling with vcmfb. The probed
* devices sit at fixed gates, their drains on the outputs or on fixed levels.
.subckt ota vdd vss inp inn outp outn vcmfb rst rst_b ib_ota1 ib_ota2 ib_cmfb
vref refs vss 0.45
rref refs ib_cmfb 1k
bdm dm vss v = (v(inp) - v(inn)) > 0 ? {a_plus} * (v(inp) - v(inn)) : {a_minus} * (v(inp) - v(inn))
bcm cm vss v = 1.1 - v(vcmfb)
bop outp vss v = v(cm) + v(dm) / 2
bon outn vss v = v(cm) - v(dm) / 2
vg1 g1 vss 0.6
vd1 d1 vss 0.9
vg2 g2 vss 0.6
vd2 d2 vss 0.25
vg3 g3 vss 0.65
vgs gs vss 0.55
xmt1 d1 g1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmt2 d2 g2 vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xm3a outn g3 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2
xm3b outp g3 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2
xm3sa outn gs vss vss sg13_lv_nmos w=4u l=1u ng=1
xm3sb outp gs vss vss sg13_lv_nmos w=4u l=1u ng=1
.ends ota
