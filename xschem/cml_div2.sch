v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=CKP}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=CKN}
C {opin.sym} -200 -360 0 0 {name=p3 lab=QP}
C {opin.sym} -200 -340 0 0 {name=p4 lab=QN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=EN}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=VSS}
T {CML divide by 2} -200 -500 0 0 0.4 0.4 {}
T {master} 60 -380 0 0 0.3 0.3 {}
T {slave} 60 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MM1 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l_MM1_D lab=mn}
C {lab_pin.sym} 80 -300 0 0 {name=l_MM1_G lab=QN}
C {lab_pin.sym} 120 -270 0 1 {name=l_MM1_S lab=sensem}
C {lab_pin.sym} 120 -300 0 1 {name=l_MM1_B lab=VSS}
T {near weak inversion, leaves the clock pair in saturation} 140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MM2 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l_MM2_D lab=mp}
C {lab_pin.sym} 500 -300 0 0 {name=l_MM2_G lab=QP}
C {lab_pin.sym} 540 -270 0 1 {name=l_MM2_S lab=sensem}
C {lab_pin.sym} 540 -300 0 1 {name=l_MM2_B lab=VSS}
T {as MM1} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=MM3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l_MM3_D lab=mn}
C {lab_pin.sym} 920 -300 0 0 {name=l_MM3_G lab=mp}
C {lab_pin.sym} 960 -270 0 1 {name=l_MM3_S lab=holdm}
C {lab_pin.sym} 960 -300 0 1 {name=l_MM3_B lab=VSS}
T {half this width stops dividing} 980 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -300 0 0 {name=MM4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l_MM4_D lab=mp}
C {lab_pin.sym} 1340 -300 0 0 {name=l_MM4_G lab=mn}
C {lab_pin.sym} 1380 -270 0 1 {name=l_MM4_S lab=holdm}
C {lab_pin.sym} 1380 -300 0 1 {name=l_MM4_B lab=VSS}
T {as MM3} 1400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=MM5 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l_MM5_D lab=sensem}
C {lab_pin.sym} 1760 -300 0 0 {name=l_MM5_G lab=CKP}
C {lab_pin.sym} 1800 -270 0 1 {name=l_MM5_S lab=clockm}
C {lab_pin.sym} 1800 -300 0 1 {name=l_MM5_B lab=VSS}
T {steers on 0.15 V a side, 3.2 to 7 GHz} 1820 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MM6 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l_MM6_D lab=holdm}
C {lab_pin.sym} 80 -100 0 0 {name=l_MM6_G lab=CKN}
C {lab_pin.sym} 120 -70 0 1 {name=l_MM6_S lab=clockm}
C {lab_pin.sym} 120 -100 0 1 {name=l_MM6_B lab=VSS}
T {as MM5} 140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MM7 L=0.15 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l_MM7_D lab=clockm}
C {lab_pin.sym} 500 -100 0 0 {name=l_MM7_G lab=EN}
C {lab_pin.sym} 540 -70 0 1 {name=l_MM7_S lab=tailm}
C {lab_pin.sym} 540 -100 0 1 {name=l_MM7_B lab=VSS}
T {enable, 40 mV drop} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=MM8 L=0.5 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l_MM8_D lab=tailm}
C {lab_pin.sym} 920 -100 0 0 {name=l_MM8_G lab=NBIAS}
C {lab_pin.sym} 960 -70 0 1 {name=l_MM8_S lab=VSS}
C {lab_pin.sym} 960 -100 0 1 {name=l_MM8_B lab=VSS}
T {5 x the NBIAS diode, 0.48 mA} 980 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 -100 0 0 {name=RM1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -130 0 0 {name=l_RM1_P lab=VDD}
C {lab_pin.sym} 1360 -70 0 0 {name=l_RM1_M lab=mp}
C {lab_pin.sym} 1340 -100 0 0 {name=l_RM1_B lab=VSS}
T {1.2 kohm, 0.55 V swing} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 -100 0 0 {name=RM2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -130 0 0 {name=l_RM2_P lab=VDD}
C {lab_pin.sym} 1780 -70 0 0 {name=l_RM2_M lab=mn}
C {lab_pin.sym} 1760 -100 0 0 {name=l_RM2_B lab=VSS}
T {as RM1} 1820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS1 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l_MS1_D lab=QN}
C {lab_pin.sym} 80 100 0 0 {name=l_MS1_G lab=mp}
C {lab_pin.sym} 120 130 0 1 {name=l_MS1_S lab=senses}
C {lab_pin.sym} 120 100 0 1 {name=l_MS1_B lab=VSS}
T {near weak inversion, leaves the clock pair in saturation} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MS2 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l_MS2_D lab=QP}
C {lab_pin.sym} 500 100 0 0 {name=l_MS2_G lab=mn}
C {lab_pin.sym} 540 130 0 1 {name=l_MS2_S lab=senses}
C {lab_pin.sym} 540 100 0 1 {name=l_MS2_B lab=VSS}
T {as MS1} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MS3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l_MS3_D lab=QN}
C {lab_pin.sym} 920 100 0 0 {name=l_MS3_G lab=QP}
C {lab_pin.sym} 960 130 0 1 {name=l_MS3_S lab=holds}
C {lab_pin.sym} 960 100 0 1 {name=l_MS3_B lab=VSS}
T {half this width stops dividing} 980 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=MS4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l_MS4_D lab=QP}
C {lab_pin.sym} 1340 100 0 0 {name=l_MS4_G lab=QN}
C {lab_pin.sym} 1380 130 0 1 {name=l_MS4_S lab=holds}
C {lab_pin.sym} 1380 100 0 1 {name=l_MS4_B lab=VSS}
T {as MS3} 1400 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=MS5 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l_MS5_D lab=senses}
C {lab_pin.sym} 1760 100 0 0 {name=l_MS5_G lab=CKN}
C {lab_pin.sym} 1800 130 0 1 {name=l_MS5_S lab=clocks}
C {lab_pin.sym} 1800 100 0 1 {name=l_MS5_B lab=VSS}
T {steers on 0.15 V a side, 3.2 to 7 GHz} 1820 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MS6 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l_MS6_D lab=holds}
C {lab_pin.sym} 80 300 0 0 {name=l_MS6_G lab=CKP}
C {lab_pin.sym} 120 330 0 1 {name=l_MS6_S lab=clocks}
C {lab_pin.sym} 120 300 0 1 {name=l_MS6_B lab=VSS}
T {as MS5} 140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MS7 L=0.15 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l_MS7_D lab=clocks}
C {lab_pin.sym} 500 300 0 0 {name=l_MS7_G lab=EN}
C {lab_pin.sym} 540 330 0 1 {name=l_MS7_S lab=tails}
C {lab_pin.sym} 540 300 0 1 {name=l_MS7_B lab=VSS}
T {enable, 40 mV drop} 560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=MS8 L=0.5 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l_MS8_D lab=tails}
C {lab_pin.sym} 920 300 0 0 {name=l_MS8_G lab=NBIAS}
C {lab_pin.sym} 960 330 0 1 {name=l_MS8_S lab=VSS}
C {lab_pin.sym} 960 300 0 1 {name=l_MS8_B lab=VSS}
T {5 x the NBIAS diode, 0.48 mA} 980 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 300 0 0 {name=RS1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 270 0 0 {name=l_RS1_P lab=VDD}
C {lab_pin.sym} 1360 330 0 0 {name=l_RS1_M lab=QP}
C {lab_pin.sym} 1340 300 0 0 {name=l_RS1_B lab=VSS}
T {1.2 kohm, 0.55 V swing} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 300 0 0 {name=RS2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 270 0 0 {name=l_RS2_P lab=VDD}
C {lab_pin.sym} 1780 330 0 0 {name=l_RS2_M lab=QN}
C {lab_pin.sym} 1760 300 0 0 {name=l_RS2_B lab=VSS}
T {as RS1} 1820 280 0 0 0.2 0.2 {}
