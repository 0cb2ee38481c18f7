v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -200 -360 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=EN}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VSS}
T {CML to CMOS converter} -200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l_M1_D lab=x}
C {lab_pin.sym} 80 -300 0 0 {name=l_M1_G lab=INP}
C {lab_pin.sym} 120 -270 0 1 {name=l_M1_S lab=tail}
C {lab_pin.sym} 120 -300 0 1 {name=l_M1_B lab=VSS}
T {switches fully on the divider swing} 140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l_M2_D lab=a}
C {lab_pin.sym} 500 -300 0 0 {name=l_M2_G lab=INN}
C {lab_pin.sym} 540 -270 0 1 {name=l_M2_S lab=tail}
C {lab_pin.sym} 540 -300 0 1 {name=l_M2_B lab=VSS}
T {as M1} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l_M3_S lab=VDD}
C {lab_pin.sym} 920 -300 0 0 {name=l_M3_G lab=x}
C {lab_pin.sym} 960 -270 0 1 {name=l_M3_D lab=x}
C {lab_pin.sym} 960 -300 0 1 {name=l_M3_B lab=VDD}
T {wide, lifts x off the pair's tail at a high input common mode} 980 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l_M4_S lab=VDD}
C {lab_pin.sym} 1340 -300 0 0 {name=l_M4_G lab=x}
C {lab_pin.sym} 1380 -270 0 1 {name=l_M4_D lab=a}
C {lab_pin.sym} 1380 -300 0 1 {name=l_M4_B lab=VDD}
T {as M3} 1400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l_M5_D lab=tail}
C {lab_pin.sym} 80 -100 0 0 {name=l_M5_G lab=EN}
C {lab_pin.sym} 120 -70 0 1 {name=l_M5_S lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l_M5_B lab=VSS}
T {long, limits the current that the wide loads draw} 140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l_M6_S lab=VDD}
C {lab_pin.sym} 500 -100 0 0 {name=l_M6_G lab=EN}
C {lab_pin.sym} 540 -70 0 1 {name=l_M6_D lab=a}
C {lab_pin.sym} 540 -100 0 1 {name=l_M6_B lab=VDD}
T {minimum, holds a high when disabled} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l_M7_S lab=VDD}
C {lab_pin.sym} 920 -100 0 0 {name=l_M7_G lab=EN}
C {lab_pin.sym} 960 -70 0 1 {name=l_M7_D lab=x}
C {lab_pin.sym} 960 -100 0 1 {name=l_M7_B lab=VDD}
T {minimum, holds x high when disabled} 980 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=M8 L=0.15 W=2.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 1 {name=l_M8_S lab=VDD}
C {lab_pin.sym} 1340 -100 0 0 {name=l_M8_G lab=a}
C {lab_pin.sym} 1380 -70 0 1 {name=l_M8_D lab=b}
C {lab_pin.sym} 1380 -100 0 1 {name=l_M8_B lab=VDD}
T {near 50% duty cycle against M10 and M11, 3 um stops the first TSPC stage at ss} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l_M9_S lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l_M9_G lab=EN}
C {lab_pin.sym} 120 130 0 1 {name=l_M9_D lab=b}
C {lab_pin.sym} 120 100 0 1 {name=l_M9_B lab=VDD}
T {minimum, OUT low when disabled} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l_M10_D lab=b}
C {lab_pin.sym} 500 100 0 0 {name=l_M10_G lab=a}
C {lab_pin.sym} 540 130 0 1 {name=l_M10_S lab=n}
C {lab_pin.sym} 540 100 0 1 {name=l_M10_B lab=VSS}
T {sets the threshold with M8} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l_M11_D lab=n}
C {lab_pin.sym} 920 100 0 0 {name=l_M11_G lab=EN}
C {lab_pin.sym} 960 130 0 1 {name=l_M11_S lab=VSS}
C {lab_pin.sym} 960 100 0 1 {name=l_M11_B lab=VSS}
T {as M10} 980 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 100 0 0 {name=M12 L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l_M12_S lab=VDD}
C {lab_pin.sym} 1340 100 0 0 {name=l_M12_G lab=b}
C {lab_pin.sym} 1380 130 0 1 {name=l_M12_D lab=OUT}
C {lab_pin.sym} 1380 100 0 1 {name=l_M12_B lab=VDD}
T {sharp edges into the first TSPC stage} 1400 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M13 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l_M13_D lab=OUT}
C {lab_pin.sym} 80 300 0 0 {name=l_M13_G lab=b}
C {lab_pin.sym} 120 330 0 1 {name=l_M13_S lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l_M13_B lab=VSS}
T {as M12} 140 280 0 0 0.2 0.2 {}
