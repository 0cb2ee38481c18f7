v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair enable driver} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=EN_OUTER}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=EN_INNER}
C {opin.sym} 0 -160 0 0 {name=p3 lab=OUTER}
C {opin.sym} 0 -140 0 0 {name=p4 lab=INNER}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input stage, a gate load of a few fF on the pin} 240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l_M1_s lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l_M1_g lab=EN_OUTER}
C {lab_pin.sym} 220 30 0 1 {name=l_M1_d lab=outer_n}
C {lab_pin.sym} 220 0 0 1 {name=l_M1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of M1, threshold near VDD/2} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l_M2_d lab=outer_n}
C {lab_pin.sym} 580 0 0 0 {name=l_M2_g lab=EN_OUTER}
C {lab_pin.sym} 620 30 0 1 {name=l_M2_s lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l_M2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drops about 40 mV at ss under the 150 uA of two pair bias networks} 1040 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M3_s lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l_M3_g lab=outer_n}
C {lab_pin.sym} 1020 30 0 1 {name=l_M3_d lab=OUTER}
C {lab_pin.sym} 1020 0 0 1 {name=l_M3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {turn-off is not timed, the bias networks discharge through their own resistors} 1440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l_M4_d lab=OUTER}
C {lab_pin.sym} 1380 0 0 0 {name=l_M4_g lab=outer_n}
C {lab_pin.sym} 1420 30 0 1 {name=l_M4_s lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l_M4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M1} 240 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l_M5_s lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l_M5_g lab=EN_INNER}
C {lab_pin.sym} 220 330 0 1 {name=l_M5_d lab=inner_n}
C {lab_pin.sym} 220 300 0 1 {name=l_M5_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 640 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l_M6_d lab=inner_n}
C {lab_pin.sym} 580 300 0 0 {name=l_M6_g lab=EN_INNER}
C {lab_pin.sym} 620 330 0 1 {name=l_M6_s lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l_M6_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M7 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M3} 1040 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 1 {name=l_M7_s lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l_M7_g lab=inner_n}
C {lab_pin.sym} 1020 330 0 1 {name=l_M7_d lab=INNER}
C {lab_pin.sym} 1020 300 0 1 {name=l_M7_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M4} 1440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 270 0 1 {name=l_M8_d lab=INNER}
C {lab_pin.sym} 1380 300 0 0 {name=l_M8_g lab=inner_n}
C {lab_pin.sym} 1420 330 0 1 {name=l_M8_s lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l_M8_b lab=VSS}
