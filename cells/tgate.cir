.ports a b en:in en_b:in vdd vss
* Transmission gate
Mn a en b vss nmos w=10u l=0.5u ng=4 ; half-micron channel for its lower threshold at mid-rail, 1.3 kOhm worst with the PMOS at ss_cold
Mp a en_b b vdd pmos w=20u l=0.3u ng=8 ; twice the NMOS width, shorter than the NMOS since its threshold drops less with length
