v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {core: OTA and CMFB as drawn, the common-mode loop open between vcmfb and vcmfb_sink} 0 -120 0 0 0.4 0.4 {}
T {the level above joins vcmfb to vcmfb_sink} 0 -80 0 0 0.25 0.25 {layer=8}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 120 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 160 0 0 {name=p4 lab=inn}
C {opin.sym} 1400 200 0 0 {name=p5 lab=outp}
C {opin.sym} 1400 240 0 0 {name=p6 lab=outn}
C {opin.sym} 1400 320 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} 0 360 0 0 {name=p8 lab=vcmfb_sink}
C {ipin.sym} 0 680 0 0 {name=p9 lab=vcm}
C {ipin.sym} 0 240 0 0 {name=p10 lab=ib_ota1}
C {ipin.sym} 0 280 0 0 {name=p11 lab=ib_ota2}
C {ipin.sym} 0 440 0 0 {name=p13 lab=p1}
C {ipin.sym} 0 480 0 0 {name=p14 lab=p1b}
C {ipin.sym} 0 520 0 0 {name=p15 lab=p2}
C {ipin.sym} 0 560 0 0 {name=p16 lab=p2b}
T {OTA (rst and rst_b on p1 and p1b)} 360 40 0 0 0.3 0.3 {}
C {ota.sym} 500 300 0 0 {name=xota}
N 500 80 500 120 {lab=vdd}
C {lab_pin.sym} 500 80 3 1 {name=lo1 sig_type=std_logic lab=vdd}
N 500 480 500 520 {lab=vss}
C {lab_pin.sym} 500 520 1 1 {name=lo2 sig_type=std_logic lab=vss}
N 320 190 360 190 {lab=inp}
C {lab_pin.sym} 320 190 0 0 {name=lo3 sig_type=std_logic lab=inp}
N 320 220 360 220 {lab=inn}
C {lab_pin.sym} 320 220 0 0 {name=lo4 sig_type=std_logic lab=inn}
N 320 270 360 270 {lab=vcmfb_sink}
C {lab_pin.sym} 320 270 0 0 {name=lo5 sig_type=std_logic lab=vcmfb_sink}
N 320 300 360 300 {lab=p1}
C {lab_pin.sym} 320 300 0 0 {name=lo6 sig_type=std_logic lab=p1}
N 320 330 360 330 {lab=p1b}
C {lab_pin.sym} 320 330 0 0 {name=lo7 sig_type=std_logic lab=p1b}
N 320 380 360 380 {lab=ib_ota1}
C {lab_pin.sym} 320 380 0 0 {name=lo8 sig_type=std_logic lab=ib_ota1}
N 320 410 360 410 {lab=ib_ota2}
C {lab_pin.sym} 320 410 0 0 {name=lo9 sig_type=std_logic lab=ib_ota2}
N 640 200 680 200 {lab=outp}
C {lab_pin.sym} 680 200 0 1 {name=lo10 sig_type=std_logic lab=outp}
N 640 230 680 230 {lab=outn}
C {lab_pin.sym} 680 230 0 1 {name=lo11 sig_type=std_logic lab=outn}
N 640 380 680 380 {lab=ib_cmfb}
C {lab_pin.sym} 680 380 0 1 {name=lo12 sig_type=std_logic lab=ib_cmfb}
T {the OTA's replica sets the CMFB's sink-gate reference} 560 400 0 0 0.2 0.2 {layer=8}
T {CMFB} 860 250 0 0 0.3 0.3 {}
C {cmfb.sym} 1000 440 0 0 {name=xcmfb}
N 1000 260 1000 300 {lab=vdd}
C {lab_pin.sym} 1000 260 3 1 {name=l12 sig_type=std_logic lab=vdd}
N 1000 580 1000 620 {lab=vss}
C {lab_pin.sym} 1000 620 1 1 {name=l13 sig_type=std_logic lab=vss}
N 860 360 900 360 {lab=outp}
C {lab_pin.sym} 860 360 0 0 {name=l14 sig_type=std_logic lab=outp}
N 860 380 900 380 {lab=outn}
C {lab_pin.sym} 860 380 0 0 {name=l15 sig_type=std_logic lab=outn}
N 1100 440 1140 440 {lab=vcmfb}
C {lab_pin.sym} 1140 440 0 1 {name=l16 sig_type=std_logic lab=vcmfb}
N 860 410 900 410 {lab=vcm}
C {lab_pin.sym} 860 410 0 0 {name=l17 sig_type=std_logic lab=vcm}
N 860 430 900 430 {lab=ib_cmfb}
C {lab_pin.sym} 860 430 0 0 {name=l18 sig_type=std_logic lab=ib_cmfb}
N 860 460 900 460 {lab=p1}
C {lab_pin.sym} 860 460 0 0 {name=l19 sig_type=std_logic lab=p1}
N 860 480 900 480 {lab=p1b}
C {lab_pin.sym} 860 480 0 0 {name=l20 sig_type=std_logic lab=p1b}
N 860 500 900 500 {lab=p2}
C {lab_pin.sym} 860 500 0 0 {name=l21 sig_type=std_logic lab=p2}
N 860 520 900 520 {lab=p2b}
C {lab_pin.sym} 860 520 0 0 {name=l22 sig_type=std_logic lab=p2b}
