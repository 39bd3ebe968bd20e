* Stand-ins for the loop deck's cells: ideal switches and a two-pole amplifier

* first stage gm1 into r1 and c1, unity second stage with its pole set by c2 and a conductance
* that changes by the factor 1 + 2 k x2 with its output x2, and a third pole at 1 / (2 pi r3 c3)
.param gm1=1m r1=10meg c1=1p gm2=1m g2=1m c2=1p k=0.5 r3=1k c3=0.1592p
* common-mode drive from vcmfb and the resistance of the outputs' common node
.param kcm=10 rcm=1

* Switches are conductances of 1 S, on above 0.6 V at their control. ngspice's own switch
* is open in an AC analysis whatever its state, so it can't stand in here.
.subckt switch a b en vss
bs a b i = v(a, b) * (1e-12 + 1 / (1 + exp(-50 * (v(en, vss) - 0.6))))
.ends switch

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1p
.ends cap_cmim

.subckt sampcaps topp botp topn botn
cp topp botp 1p
cn topn botn 1p
.ends sampcaps

.subckt tgate a b en en_b vdd vss
xs a b en vss switch
.ends tgate

.subckt topswitch a b en vss
xs a b en vss switch
.ends topswitch

.subckt clkbuf vdd vss phi1 phi1a phi2 p1 p1b p1a p2 p2b
bp1 p1 vss v = v(phi1)
bp1b p1b vss v = v(vdd) - v(phi1)
bp1a p1a vss v = v(phi1a)
bp2 p2 vss v = v(phi2)
bp2b p2b vss v = v(vdd) - v(phi2)
.ends clkbuf

.subckt bias vdd vss trim0 trim1 trim2 trim3 itest ib_ota1 ib_ota2
rt0 trim0 vss 1e12
rt1 trim1 vss 1e12
rt2 trim2 vss 1e12
rt3 trim3 vss 1e12
rit itest vss 1meg
r1 ib_ota1 vdd 100k
r2 ib_ota2 vdd 100k
.ends bias

* sense capacitors, refreshed to 0.5 V in sampling
.subckt cmfb vdd vss outp outn vcmfb vcm ib_cmfb p1 p1b p2 p2b
ccp outp vcmfb 200f
ccn outn vcmfb 200f
cfb vcmfb vss 50f
vref ref vss 0.5
xsref vcmfb ref p1 vss switch
rvcm vcm vss 1e12
.ends cmfb

.subckt ota vdd vss inp inn outp outn vcmfb rst rst_b ib_ota1 ib_ota2 ib_cmfb
rcmref ib_cmfb vss 100k
cinp inp vss 0.25p
cinn inn vss 0.25p
g1 vss x1 inp inn {gm1}
r1 x1 vss {r1}
c1 x1 vss {c1}
g2 vss x2 x1 vss {gm2}
b2 x2 vss i = {g2} * v(x2) * (1 + {k} * v(x2))
c2 x2 vss {c2}
xsr1 x1 vss rst vss switch
xsr2 x2 vss rst vss switch
e3 x3s vss x2 vss 1
r3 x3s x3 {r3}
c3 x3 vss {c3}

* common mode with a 100 MHz pole, the differential forced about the outputs' common node
bcm cmt vss v = 0.6 + {kcm} * (0.5 - v(vcmfb))
rcmt cmt cmf 1k
ccmt cmf vss 1.5915p
rcm cmf cmn {rcm}
eop outp cmn x3 vss 0.5
eon cmn outn x3 vss 0.5

* push-pull gates, coupled to second-stage nodes at a fixed bias and held near 0.5 V through 1 GOhm
vn2a n2a vss 0.6
vn2b n2b vss 0.6
cpa n2a gpa 0.4p
cpb n2b gpb 0.4p
vgref gref vss 0.5
rgpa gpa gref 1g
rgpb gpb gref 1g

* the probed tail node, a real device at fixed bias, under the name that the core's schematic
* gives it (tests rename it to the extraction's name)
vg1 g1 vss 0.6
vd1 vs1 vss 0.9
xmt1 vs1 g1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
.ends ota

* the core, as drawn: the amplifier and the CMFB with the common-mode loop open between them
.subckt core vdd vss inp inn outp outn vcmfb vcmfb_sink vcm ib_ota1 ib_ota2 p1 p1b p2 p2b
xota vdd vss inp inn outp outn vcmfb_sink p1 p1b ib_ota1 ib_ota2 ib_cmfb ota
xcmfb vdd vss outp outn vcmfb vcm ib_cmfb p1 p1b p2 p2b cmfb
.ends core
