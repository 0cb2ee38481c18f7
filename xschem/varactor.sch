v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=T}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=VTUNE}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.29 pF, passes 80% of the varactor change} 220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {39 fF change seen at T over the tuning range} 440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VTUNE}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=VTUNE}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R1 L=6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {3.3 kohm, 7.4 nV/rtHz on the gate at 1 MHz, half the tank loading of 1.7 kohm} 620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=filtered}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=0.5 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of M1, same finger and body effect} 840 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=bias}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=half}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=bias}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R2 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 1 uA into the replica} 1020 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R3 L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
T {divider below VDD/2 centres the C-V midpoint at every corner} 1220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=half}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R4 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
T {divider low side} 1420 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l20 lab=half}
C {lab_pin.sym} 1400 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R5 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
T {480 kohm, with M3 a 21 kHz pole, 2 nV/rtHz of its own at 1 MHz} 1620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 lab=filtered}
C {lab_pin.sym} 1600 30 0 0 {name=l24 lab=bias}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3 L=12 W=144 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {15 pF, so a tank common-mode step leaves 2% of itself on the gate} 1840 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l29 lab=filtered}
