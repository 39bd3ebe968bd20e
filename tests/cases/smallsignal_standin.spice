* Stand-ins for the smallsignal deck's cells: ideal switches and a linear three-stage amplifier

* Each node of the amplifier has a known conductance and capacitance to ground, and the named
* transistors sit at a fixed bias beside it, each type at one size and bias.
.param gm1=1.2m g1=50u c1=0.5p gm2=3m g2=180u c2=0.6p gm3=2.5m g3=90u c3=5.5p
.param gm4=1.3m g4=60u c4=80f cm1=3p cm2=1p rz=470
* output common mode, equal currents into both outputs
.param gcm=10m

* Switches are conductances of 1 S, on above 0.6 V at their control. ngspice's own switch
* is open in an AC analysis whatever its state, so it can't stand in here.
.subckt switch a b en vss
bs a b i = v(a, b) * (1e-12 + 1 / (1 + exp(-50 * (v(en, vss) - 0.6))))
.ends switch

.subckt cap_cmim plus minus w=1u l=1u c=1p
c1 plus minus {c}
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

* first stage, the a half falling with the input differential
g1a n1a vss inp inn {gm1 / 2}
g1b vss n1b inp inn {gm1 / 2}
r1a n1a vss {1 / g1}
r1b n1b vss {1 / g1}
c1a n1a vss {c1}
c1b n1b vss {c1}
xsr1 n1a n1b rst vss switch

* nulling resistors and the crossed Cm1
rza n1a n1az {rz}
xcm1a outp n1az cap_cmim c={cm1}
rzb n1b n1bz {rz}
xcm1b outn n1bz cap_cmim c={cm1}

* inverting second stage
g2a n2a vss n1a vss {gm2}
g2b n2b vss n1b vss {gm2}
* second-stage outputs held at 0.5 V in DC, where the next stages take their signal from
vn2ref n2ref vss 0.5
in2a vss n2a {0.5 * g2}
in2b vss n2b {0.5 * g2}
r2a n2a vss {1 / g2}
r2b n2b vss {1 / g2}
c2a n2a vss {c2}
c2b n2b vss {c2}
xsr2 n2a n2b rst vss switch

* inverting DFC block with Cm2 back to the second-stage output
g4a nda vss n2a n2ref {gm4}
g4b ndb vss n2b n2ref {gm4}
r4a nda vss {1 / g4}
r4b ndb vss {1 / g4}
c4a nda vss {c4}
c4b ndb vss {c4}
xcm2a nda n2a cap_cmim c={cm2}
xcm2b ndb n2b cap_cmim c={cm2}

* inverting third stage, the a half driving outn
g3a outn vss n2a n2ref {gm3}
g3b outp vss n2b n2ref {gm3}
r3a outn vss {1 / g3}
r3b outp vss {1 / g3}
c3a outn vss {c3}
c3b outp vss {c3}
bcmp vss outp i = {gcm} * (0.6 - (v(outp) + v(outn)) / 2)
bcmn vss outn i = {gcm} * (0.6 - (v(outp) + v(outn)) / 2)

* push-pull gates, coupled to the second-stage outputs and held near 0.5 V through 1 GOhm
cpa n2a gpa 0.4p
cpb n2b gpb 0.4p
vgref gref vss 0.5
rgpa gpa gref 1g
rgpb gpb gref 1g

* the probed tail node, a real device at fixed bias
vg1 g1 vss 0.6
vd1 vs1 vss 0.9
xmt1 vs1 g1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* the named transistors, every PMOS at one bias and every NMOS at another
vgp gp vss 0.5
vdp dp vss 0.6
vgn gn vss 0.7
vdn dn vss 0.6
xm1a dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm1b dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm2da dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm2db dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm2xa dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm2xb dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm3a dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm3b dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm4a dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm4b dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm1la dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm1lb dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm2a dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm2b dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm3sa dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm3sb dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm4da dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm4db dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm4xa dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xm4xb dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends ota

* one transistor of each type at the same bias, for the expected values
.subckt reference vdd vss
vgp gp vss 0.5
vdp dp vss 0.6
vgn gn vss 0.7
vdn dn vss 0.6
xmp dp gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmn dn gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends reference
xreference vdd 0 reference
