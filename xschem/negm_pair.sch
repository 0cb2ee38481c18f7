v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=DP}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=DN}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=CM}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=EN}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.18 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT for its low flicker; L = 0.18 um keeps 1.1 Vpp in odd mode at code 15 at ff} 240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=gate_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.18 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to M1} 440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {133 fF, three times the 41 fF gate load} 620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {matched to C1} 820 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=gate_n}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=DP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1 L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
T {4 kohm, a fifth of the noise of 21 kohm, about 3.4 kohm of load on each tank node} 1020 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R2 L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matched to R1} 1220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 lab=gate_n}
C {lab_pin.sym} 1200 30 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {LVT pass from CM, whose flicker would otherwise double the bias noise} 1440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=CM}
C {lab_pin.sym} 1420 30 0 1 {name=l20 lab=tap}
C {lab_pin.sym} 1420 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=EN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R3 L=0.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {1.6 kohm from CM, keeps the bias impedance and its noise low} 1620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 1600 30 0 0 {name=l24 lab=bias}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R4 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {11.4 kohm from EN, holds the gates about 0.17 V above CM} 1820 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1800 30 0 0 {name=l27 lab=bias}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=VSS}
