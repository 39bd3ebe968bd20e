.ports vdd vss outp:in outn:in vcmfb:out vcm:in ib_cmfb:in p1:in p1b:in p2:in p2b:in
* Sink-gate reference
Mref ib_cmfb ib_cmfb vss vss nmos w=1.66u l=2u ng=1 ; 10 uA here matches the 143 uA that each third stage draws at the 0.6 V output common mode, large for matching
Cw1 ib_cmfb vss cwire C=5f ; estimated wire load
* Sense capacitors
Ccp outp vcmfb cmim w=11.5u l=11.5u ; 200 fF, with the sink gates gives 0.78 of the output common mode on vcmfb
Ccn outn vcmfb cmim w=11.5u l=11.5u ; matched
Cw2 vcmfb vss cwire C=10f ; estimated wire load
* Refresh capacitors
Crp rtp rbp cmim w=9.9u l=9.9u ; 150 fF, removes 0.43 of the common-mode error per hold
Crn rtn rbn cmim w=9.9u l=9.9u ; matched
* Refresh switches, sampling phase
M1n rtp p1 vcm vss nmos w=0.5u l=0.5u ng=1 ; small and long for low injection and a low threshold at mid-rail
M1p rtp p1b vcm vdd pmos w=1u l=0.5u ng=1 ; PMOS half of the gate
M2n rbp p1 ib_cmfb vss nmos w=0.5u l=0.5u ng=1 ; charges the lower plate to the reference
M2p rbp p1b ib_cmfb vdd pmos w=1u l=0.5u ng=1 ; PMOS half
M3n rtn p1 vcm vss nmos w=0.5u l=0.5u ng=1 ; matched
M3p rtn p1b vcm vdd pmos w=1u l=0.5u ng=1 ; matched
M4n rbn p1 ib_cmfb vss nmos w=0.5u l=0.5u ng=1 ; matched
M4p rbn p1b ib_cmfb vdd pmos w=1u l=0.5u ng=1 ; matched
* Exchange switches, hold phase
M5n rtp p2 outp vss nmos w=0.5u l=0.5u ng=1 ; joins the refresh capacitor to the output
M5p rtp p2b outp vdd pmos w=1u l=0.5u ng=1 ; PMOS half, the output swings 0.35 V to 0.85 V
M6n rbp p2 vcmfb vss nmos w=0.5u l=0.5u ng=1 ; joins it to vcmfb
M6p rbp p2b vcmfb vdd pmos w=1u l=0.5u ng=1 ; PMOS half
M7n rtn p2 outn vss nmos w=0.5u l=0.5u ng=1 ; matched
M7p rtn p2b outn vdd pmos w=1u l=0.5u ng=1 ; matched
M8n rbn p2 vcmfb vss nmos w=0.5u l=0.5u ng=1 ; matched
M8p rbn p2b vcmfb vdd pmos w=1u l=0.5u ng=1 ; matched
