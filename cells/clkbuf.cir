.ports vdd vss phi1:in phi1a:in phi2:in p1:out p1b:out p1a:out p2:out p2b:out
* Phase 1 input
Min1n phi1_b phi1 vss vss nmos w=0.5u l=0.13u ng=1 ; small input load on the 100 Ohm phase source
Min1p phi1_b phi1 vdd vdd pmos w=1u l=0.13u ng=1 ; twice the NMOS for a threshold near mid-supply
* Phase 1 split
Mdelay1n phi1_true phi1_b vss vss nmos w=0.5u l=0.13u ng=1 ; extra inversion of the true branch
Mdelay1p phi1_true phi1_b vdd vdd pmos w=1u l=0.13u ng=1 ; same ratio as the input stage
Mpass1n phi1_b vdd phi1_pass vss nmos w=0.5u l=0.13u ng=1 ; always-on pass gate, same delay as the extra inversion
Mpass1p phi1_b vss phi1_pass vdd pmos w=1u l=0.13u ng=1 ; PMOS half of the pass gate
* Phase 1 drivers
Mprep1n p1_pre phi1_true vss vss nmos w=1.5u l=0.13u ng=1 ; pre-driver at a quarter of the driver
Mprep1p p1_pre phi1_true vdd vdd pmos w=3u l=0.13u ng=1 ; twice the NMOS for equal edges
Mdrivep1n p1 p1_pre vss vss nmos w=6u l=0.13u ng=2 ; 0.28 pF of TG and reset gates within 190 ps at ss
Mdrivep1p p1 p1_pre vdd vdd pmos w=12u l=0.13u ng=4 ; twice the NMOS for equal edges
Mprep1bn p1b_pre phi1_pass vss vss nmos w=1.5u l=0.13u ng=1 ; same as the p1 pre-driver to keep the branches matched
Mprep1bp p1b_pre phi1_pass vdd vdd pmos w=3u l=0.13u ng=1 ; twice the NMOS for equal edges
Mdrivep1bn p1b p1b_pre vss vss nmos w=6u l=0.13u ng=2 ; same as the p1 driver, its PMOS gate load is a little larger
Mdrivep1bp p1b p1b_pre vdd vdd pmos w=12u l=0.13u ng=4 ; twice the NMOS for equal edges
* Phase 2 input
Min2n phi2_b phi2 vss vss nmos w=0.5u l=0.13u ng=1 ; small input load on the 100 Ohm phase source
Min2p phi2_b phi2 vdd vdd pmos w=1u l=0.13u ng=1 ; twice the NMOS for a threshold near mid-supply
* Phase 2 split
Mdelay2n phi2_true phi2_b vss vss nmos w=0.5u l=0.13u ng=1 ; extra inversion of the true branch
Mdelay2p phi2_true phi2_b vdd vdd pmos w=1u l=0.13u ng=1 ; same ratio as the input stage
Mpass2n phi2_b vdd phi2_pass vss nmos w=0.5u l=0.13u ng=1 ; always-on pass gate, same delay as the extra inversion
Mpass2p phi2_b vss phi2_pass vdd pmos w=1u l=0.13u ng=1 ; PMOS half of the pass gate
* Phase 2 drivers
Mprep2n p2_pre phi2_true vss vss nmos w=1.5u l=0.13u ng=1 ; pre-driver at a quarter of the driver
Mprep2p p2_pre phi2_true vdd vdd pmos w=3u l=0.13u ng=1 ; twice the NMOS for equal edges
Mdrivep2n p2 p2_pre vss vss nmos w=6u l=0.13u ng=2 ; 0.38 pF of flip TGs and CMFB switches within 200 ps at ss
Mdrivep2p p2 p2_pre vdd vdd pmos w=12u l=0.13u ng=4 ; twice the NMOS for equal edges
Mprep2bn p2b_pre phi2_pass vss vss nmos w=1.5u l=0.13u ng=1 ; same as the p2 pre-driver to keep the branches matched
Mprep2bp p2b_pre phi2_pass vdd vdd pmos w=3u l=0.13u ng=1 ; twice the NMOS for equal edges
Mdrivep2bn p2b p2b_pre vss vss nmos w=6u l=0.13u ng=2 ; same as the p2 driver, its PMOS gate load is a little larger
Mdrivep2bp p2b p2b_pre vdd vdd pmos w=12u l=0.13u ng=4 ; twice the NMOS for equal edges
* Phase 1a
Min1an phi1a_b phi1a vss vss nmos w=0.5u l=0.13u ng=1 ; small input load on the 100 Ohm phase source
Min1ap phi1a_b phi1a vdd vdd pmos w=1u l=0.13u ng=1 ; twice the NMOS for a threshold near mid-supply
Mdrivep1an p1a phi1a_b vss vss nmos w=1u l=0.13u ng=1 ; two top-plate switch gates, about 20 fF
Mdrivep1ap p1a phi1a_b vdd vdd pmos w=2u l=0.13u ng=1 ; twice the NMOS for equal edges
* Clock wires
Cwp1 p1 vss cwire C=5f ; estimated clock line across both sides
Cwp1b p1b vss cwire C=5f ; estimated clock line across both sides
Cwp1a p1a vss cwire C=5f ; estimated clock line to both top plates
Cwp2 p2 vss cwire C=5f ; estimated clock line across both sides
Cwp2b p2b vss cwire C=5f ; estimated clock line across both sides
