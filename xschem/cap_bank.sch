v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor bank} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=T}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=B0}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=B1}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=B2}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=B3}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit, no side under 5 um} 220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=T}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=9.5 MF=1 spiceprefix=X}
T {sets the LSB step to 18 fF} 420 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=bottom0}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LSB switch, its off capacitance also sets the step} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=bottom0}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, reverse biases the off junction, recharges it in about 6 ns at ss} 840 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=bottom0}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 1020 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=T}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=70 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Q above 30 at 5.4 GHz at ss} 1240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=bottom1}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, W follows the bottom1 capacitance} 1440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l20 lab=bottom1}
C {lab_pin.sym} 1420 0 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 1620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 lab=T}
C {lab_pin.sym} 1600 30 0 0 {name=l24 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 1820 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=T}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=140 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice M3} 2040 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l27 lab=bottom2}
C {lab_pin.sym} 2020 30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, W follows the bottom2 capacitance} 2240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2220 30 0 1 {name=l32 lab=bottom2}
C {lab_pin.sym} 2220 0 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l34 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C6 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 2420 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -30 0 0 {name=l35 lab=T}
C {lab_pin.sym} 2400 30 0 0 {name=l36 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C7 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 2620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -30 0 0 {name=l37 lab=T}
C {lab_pin.sym} 2600 30 0 0 {name=l38 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C8 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 2820 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -30 0 0 {name=l39 lab=T}
C {lab_pin.sym} 2800 30 0 0 {name=l40 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C9 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {unit} 3020 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 -30 0 0 {name=l41 lab=T}
C {lab_pin.sym} 3000 30 0 0 {name=l42 lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M7 L=0.15 W=280 nf=56 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four times M3} 3240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -30 0 1 {name=l43 lab=bottom3}
C {lab_pin.sym} 3220 30 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 3180 0 0 0 {name=l46 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M8 L=0.15 W=1.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, W follows the bottom3 capacitance} 3440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 3420 30 0 1 {name=l48 lab=bottom3}
C {lab_pin.sym} 3420 0 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l50 lab=B3}
