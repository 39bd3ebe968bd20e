* coupling reader test: a capacitor without its value
.subckt core vdd vss inp inn outp outn ib_ota1 ib_ota2
X0 xota_n1a inp xota_vs1 xota_vs1 sg13_lv_pmos w=6u l=0.3u
X1 xota_n1b inn xota_vs1 xota_vs1 sg13_lv_pmos w=6u l=0.3u
Cw0 inp inn 2.5e-15
Cw1 inn outp 1.2x-15
.ends core
