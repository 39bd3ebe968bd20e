.ports vdd vss inp:in inn:in outp:out outn:out vcmfb:in rst:in rst_b:in ib_ota1:in ib_ota2:in
* Bias mirrors
Mbp1 ib_ota1 ib_ota1 vdd vdd pmos w=5u l=0.5u ng=1 ; one 5 um unit of the tail, 10 uA in
Mt1 vs1 ib_ota1 vdd vdd pmos w=110u l=0.5u ng=22 ; 22 units, 220 uA: 150 uA pair plus a 70 uA surplus to the sensors, large enough to survive the mirror ratios at every corner
Mbp2 ib_ota2 ib_ota2 vdd vdd pmos w=5u l=0.5u ng=1 ; 10 uA in
Mbp3 vbn ib_ota2 vdd vdd pmos w=10u l=0.5u ng=2 ; 20 uA into the NMOS reference
Mbn1 vbn vbn vss vss nmos w=1u l=1u ng=1 ; 20 uA/um at L = 1 um, low gm/Id for quiet first-stage loads
Mbp4 vbt ib_ota2 vdd vdd pmos w=10u l=0.5u ng=2 ; 20 uA into the tail reference
Mbn2 vbt vbt vss vss nmos w=5u l=0.5u ng=1 ; 4 uA/um at gm/Id near 14 for the tail's headroom
Mt2 vs2 vbt vss vss nmos w=75u l=0.5u ng=15 ; 300 uA second-stage tail, Vdsat near 0.13 V
Cw9 vbt vss cwire C=10f ; estimated wire load
Cw1 vbn vss cwire C=10f ; estimated wire load
Cw2 ib_ota1 vss cwire C=10f ; estimated wire load
Cw10 inp vss cwire C=15f ; estimated wiring of the top plate to the pair
Cw11 inn vss cwire C=15f ; estimated wiring of the top plate to the pair
* First stage
M1a n1a inp vs1 vs1 pmos w=48u l=0.3u ng=8 ; gm/Id near 12 at 75 uA, short so its gate adds only 150 fF to the top plate
M1b n1b inn vs1 vs1 pmos w=48u l=0.3u ng=8 ; matched pair, body on the source for tail headroom
M1la n1a vbn vss vss nmos w=3.75u l=1u ng=1 ; 75 uA load at low gm/Id to keep its noise below the pair's
M1lb n1b vbn vss vss nmos w=3.75u l=1u ng=1 ; matched load
M1sa vs1 n1a vsx vss nmos w=16u l=0.5u ng=4 ; common-mode sensor at the density of M2, takes the tail surplus
M1sb vs1 n1b vsx vss nmos w=16u l=0.5u ng=4 ; its drain on the pair's common source sees no differential signal
Rsx vsx vss vss rppd w=1u l=10.7u b=0 ; 2.9 kOhm lifts n1 above the Vgs of M2 by the second-stage tail's headroom, 0.14 V at tt but only 0.06 V at ss_cold
Cw3 n1a vss cwire C=15f ; estimated wire load
Cw4 n1b vss cwire C=15f ; estimated wire load
* Second stage
M2a n2a n1a vs2 vss nmos w=48u l=0.5u ng=8 ; source-coupled so the crossed Cm1 has no common-mode gain, gm/Id near 15
M2b n2b n1b vs2 vss nmos w=48u l=0.5u ng=8 ; matched pair
M2da n2a n2a vdd vdd pmos w=53u l=0.2u ng=10 ; diode half of the load, same density as the third stage
M2xa n2a n2b vdd vdd pmos w=53u l=0.2u ng=10 ; cross-coupled half cancels the diode for differential signals
M2db n2b n2b vdd vdd pmos w=53u l=0.2u ng=10 ; diode half of the load
M2xb n2b n2a vdd vdd pmos w=53u l=0.2u ng=10 ; cross-coupled half
Cw5 n2a vss cwire C=20f ; estimated wire load
Cw6 n2b vss cwire C=20f ; estimated wire load
* Third stage
M3a outn n2a vdd vdd pmos w=106u l=0.2u ng=20 ; twice a load half, 143 uA at gm/Id near 16
M3b outp n2b vdd vdd pmos w=106u l=0.2u ng=20 ; matched driver
M3sa outn vcmfb vss vss nmos w=12u l=1u ng=4 ; 143 uA sink on the CMFB, long for output resistance
M3sb outp vcmfb vss vss nmos w=12u l=1u ng=4 ; matched sink
Cw7 outp vss cwire C=30f ; estimated wire load
Cw8 outn vss cwire C=30f ; estimated wire load
* Damping-factor-control block
M4a nda n2a vdd vdd pmos w=53u l=0.2u ng=10 ; gm4 about 1.2 mS sets the damping conductance
M4b ndb n2b vdd vdd pmos w=53u l=0.2u ng=10 ; matched
M4da nda nda vss vss nmos w=4u l=0.5u ng=1 ; diode half of the load
M4xa nda ndb vss vss nmos w=4u l=0.5u ng=1 ; cross-coupled half keeps the differential load small
M4db ndb ndb vss vss nmos w=4u l=0.5u ng=1 ; diode half of the load
M4xb ndb nda vss vss nmos w=4u l=0.5u ng=1 ; cross-coupled half
Cm2a nda n2a cmim w=25.8u l=25.8u ; 1 pF, puts the DFC corner near 10 MHz
Cm2b ndb n2b cmim w=25.8u l=25.8u ; 1 pF
* Compensation and output
Cm1a outp n1az cmim w=44.7u l=44.7u ; 3 pF crossed Miller capacitor, unity-gain frequency near 52 MHz for the noise
Rza n1az n1a vss rppd w=1u l=1.54u b=0 ; 470 Ohm moves the feedforward zero of Cm1 into the left half-plane
Cm1b outn n1bz cmim w=44.7u l=44.7u ; 3 pF
Rzb n1bz n1b vss rppd w=1u l=1.54u b=0 ; matched nulling resistor
Coa outp vss cmim w=48.2u l=48.2u ; 3.5 pF output capacitor lowers the second- and third-stage noise
Cob outn vss cmim w=48.2u l=48.2u ; 3.5 pF
* Sampling-phase resets
Mr1n n1a rst n1b vss nmos w=10u l=0.5u ng=4 ; 1.3 kOhm at ss_cold clears Cm1's charge within the sampling phase, half-micron for a lower threshold
Mr1p n1a rst_b n1b vdd pmos w=20u l=0.3u ng=8 ; PMOS half of the reset gate
Mr2n n2a rst n2b vss nmos w=4u l=0.5u ng=2 ; smaller than the first-stage gate to keep C2 low, half-micron for a lower threshold
Mr2p n2a rst_b n2b vdd pmos w=8u l=0.3u ng=4 ; PMOS half
Mr4n nda rst ndb vss nmos w=4u l=0.5u ng=1 ; clears the DFC outputs and Cm2, so no hold remembers the last one
Mr4p nda rst_b ndb vdd pmos w=8u l=0.3u ng=2 ; PMOS half, the DFC outputs sit near mid-rail
