* coupling reader test: known answer
.subckt other inp inn
C1 inp inn 1p
.ends other
.subckt core vdd vss inp inn outp outn ib_ota1 ib_ota2
X0 xota_n1a inp xota_vs1 xota_vs1 sg13_lv_pmos w=6u l=0.3u
X1 xota_n1b inn xota_vs1 xota_vs1 sg13_lv_pmos w=6u l=0.3u
Cw0 inp inn 2.5e-15
Cw1 inn inp 0.5f
Cw2 inn outp 1.2e-15
Cw3 inp outn 0.4e-15
Cw4 inp xota_n1a 3e-15
Cw5 xota_n1b inn
+ 2.9f
Cw6 ib_ota1 inn 7e-16
Cw7 outp outn 0.01p
Rfloat0 net_1 0 1e15
.ends core
