v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=REF}
C {opin.sym} -200 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VSS}
T {CML output buffer} -200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l_C1_c0 lab=gp}
C {lab_pin.sym} 100 -270 0 0 {name=l_C1_c1 lab=IN}
T {0.4 pF, keeps 85% of the tank swing at the gate} 140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -300 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l_C2_c0 lab=gn}
C {lab_pin.sym} 520 -270 0 0 {name=l_C2_c1 lab=REF}
T {as C1, to the centre tap, so that a tank DC step moves both gates alike} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -300 0 0 {name=R1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -330 0 0 {name=l_R1_P lab=bias}
C {lab_pin.sym} 940 -270 0 0 {name=l_R1_M lab=gp}
C {lab_pin.sym} 920 -300 0 0 {name=l_R1_B lab=VSS}
T {61 kohm, 6 MHz corner with C1, little tank loss} 980 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -300 0 0 {name=R2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -330 0 0 {name=l_R2_P lab=bias}
C {lab_pin.sym} 1360 -270 0 0 {name=l_R2_M lab=gn}
C {lab_pin.sym} 1340 -300 0 0 {name=l_R2_B lab=VSS}
T {as R1} 1400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=R3 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -130 0 0 {name=l_R3_P lab=VDD}
C {lab_pin.sym} 100 -70 0 0 {name=l_R3_M lab=bias}
C {lab_pin.sym} 80 -100 0 0 {name=l_R3_B lab=VSS}
T {with R4 sets the gates to 0.76 VDD (1.23 V at 1.62 V)} 140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -100 0 0 {name=R4 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -130 0 0 {name=l_R4_P lab=bias}
C {lab_pin.sym} 520 -70 0 0 {name=l_R4_M lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l_R4_B lab=VSS}
T {17 uA through R3 and R4} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=M1 L=0.15 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l_M1_D lab=OUTN}
C {lab_pin.sym} 920 -100 0 0 {name=l_M1_G lab=gp}
C {lab_pin.sym} 960 -70 0 1 {name=l_M1_S lab=tail}
C {lab_pin.sym} 960 -100 0 1 {name=l_M1_B lab=VSS}
T {widest pair for about 40 fF at IN} 980 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -100 0 0 {name=M2 L=0.15 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 1 {name=l_M2_D lab=OUTP}
C {lab_pin.sym} 1340 -100 0 0 {name=l_M2_G lab=gn}
C {lab_pin.sym} 1380 -70 0 1 {name=l_M2_S lab=tail}
C {lab_pin.sym} 1380 -100 0 1 {name=l_M2_B lab=VSS}
T {as M1} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 L=0.5 W=100 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l_M3_D lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l_M3_G lab=NBIAS}
C {lab_pin.sym} 120 130 0 1 {name=l_M3_S lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l_M3_B lab=VSS}
T {25 x the NBIAS diode, 2.4 mA at its lower drain voltage} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 100 0 0 {name=R5 L=4.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 70 0 0 {name=l_R5_P lab=VDD}
C {lab_pin.sym} 520 130 0 0 {name=l_R5_M lab=OUTN}
C {lab_pin.sym} 500 100 0 0 {name=l_R5_B lab=VSS}
T {333 ohm, common mode near VDD - 0.4 V for cml_div2} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 100 0 0 {name=R6 L=4.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 940 70 0 0 {name=l_R6_P lab=VDD}
C {lab_pin.sym} 940 130 0 0 {name=l_R6_M lab=OUTP}
C {lab_pin.sym} 920 100 0 0 {name=l_R6_B lab=VSS}
T {as R5} 980 80 0 0 0.2 0.2 {}
