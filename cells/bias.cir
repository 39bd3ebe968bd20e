.ports vdd vss trim0:in trim1:in trim2:in trim3:in itest:out ib_ota1 ib_ota2 ib_cmfb
* Constant-gm core
M1 vn vn vss vss nmos w=2u l=2u ng=2 ; unit side of the K = 4 pair, 2 um for matching and output resistance
M2 vp vn vr vss nmos w=8u l=2u ng=8 ; four fingers of M1 each, K = 4
M3 vp vp vdd vdd pmos w=12u l=4u ng=4 ; PMOS diode, long so the 1:1 mirror holds over 0.2 V of Vds difference
M4 vn vp vdd vdd pmos w=12u l=4u ng=4 ; 1:1 copy of M3 into the NMOS diode
Cw1 vn vss cwire C=20f ; estimated wire load of the NMOS gate line to its mirrors
Cw2 vp vss cwire C=20f ; estimated wire load of the PMOS gate line to its mirrors
Cw3 vr vss cwire C=5f ; estimated wire load of the source node to the resistor
* Source resistor
Rb0 vr rb1 vss rppd w=1u l=28.6u b=0 ; fixed part, with the trim about 19.5 kOhm at code 8 for 5 uA
Rb1 rb1 t0 vss rppd w=1u l=28.6u b=0 ; second half of the fixed part
* Trim bit 0
Ru0a t0 t1 vss rppd w=1u l=2.3u b=0 ; one LSB unit, about 660 Ohm or 3.4% of the core resistor
Msw0 t0 trim0 t1 vss nmos w=10u l=0.13u ng=5 ; on when trim0 is high, so a high bit bypasses its segment, about 105 Ohm at ss and 1.08 V against a quarter LSB of 180 Ohm
* Trim bit 1
Ru1a t1 s1a vss rppd w=1u l=2.3u b=0 ; unit of the two-unit segment
Ru1b s1a t2 vss rppd w=1u l=2.3u b=0 ; unit of the two-unit segment
Msw1 t1 trim1 t2 vss nmos w=10u l=0.13u ng=5 ; high bit bypasses, same size as Msw0 so each switch adds the same error
* Trim bit 2
Ru2a t2 s2a vss rppd w=1u l=2.3u b=0 ; unit of the four-unit segment
Ru2b s2a s2b vss rppd w=1u l=2.3u b=0 ; unit of the four-unit segment
Ru2c s2b s2c vss rppd w=1u l=2.3u b=0 ; unit of the four-unit segment
Ru2d s2c t3 vss rppd w=1u l=2.3u b=0 ; unit of the four-unit segment
Msw2 t2 trim2 t3 vss nmos w=10u l=0.13u ng=5 ; high bit bypasses, same size as Msw0
* Trim bit 3
Ru3a t3 s3a vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3b s3a s3b vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3c s3b s3c vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3d s3c s3d vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3e s3d s3e vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3f s3e s3f vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3g s3f s3g vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Ru3h s3g vss vss rppd w=1u l=2.3u b=0 ; unit of the eight-unit segment
Msw3 t3 trim3 vss vss nmos w=10u l=0.13u ng=5 ; high bit bypasses, on at the default code 8
* Start-up
Mpu xs vss vdd vdd pmos w=0.3u l=30u ng=1 ; weak pull-up, about 0.36 uA at tt once the core runs
Msense xs vn vss vss nmos w=2u l=0.5u ng=1 ; pulls xs low once vn carries core current, many times the pull-up
Mstart vp xs vn vss nmos w=1u l=1u ng=1 ; start-up device, dumps current from vp into vn while vn sits at zero
* Cascode bias
Mbn vcn vp vdd vdd pmos w=12u l=4u ng=4 ; 5 uA copy of M3 for the NMOS cascode gate
Mdn vcn vcn vss vss nmos w=0.5u l=4u ng=1 ; narrow diode sets vcn so that Mo1 and Mo2 keep about 0.3 V of Vds at tt
Mbp vcp vn vss vss nmos w=2u l=2u ng=2 ; 5 uA copy of M1 for the PMOS cascode gate
Mdp vcp vcp vdd vdd pmos w=0.7u l=1u ng=1 ; narrow diode leaves about 0.2 V across Mc at 1.08 V
* Test mirror
Mt itest vp vdd vdd pmos w=12u l=4u ng=4 ; 1:1 copy of M3, read by the trim procedure
* Reference outputs
Mc mc vp vdd vdd pmos w=24u l=4u ng=8 ; 2:1 copy of M3 for the 10 uA CMFB reference
Mkc ib_cmfb vcp mc vdd pmos w=16u l=1u ng=8 ; cascode, wide for a low Vdsat with the pin at 0.7 V and 1.08 V
Mo1 m1 vn vss vss nmos w=4u l=2u ng=4 ; 2:1 copy of M1 for the 10 uA stage-1 reference
Mk1 ib_ota1 vcn m1 vss nmos w=4u l=1u ng=4 ; cascode, keeps the current within 0.6% from 0.5 V to 0.9 V
Mo2 m2 vn vss vss nmos w=4u l=2u ng=4 ; 2:1 copy of M1 for the 10 uA stage-2 reference
Mk2 ib_ota2 vcn m2 vss nmos w=4u l=1u ng=4 ; cascode, keeps the current within 0.6% from 0.5 V to 0.9 V
