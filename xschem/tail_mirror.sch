v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail mirror} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=IREF}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=EN_OUTER}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=EN_INNER}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=M}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reference diode, 100 uA, low density keeps IREF above 0.4 V at ss} 240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=IREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as M2, 100 uA into NBIAS} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=NBIAS}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NBIAS diode, W = 4 um per 100 uA} 1040 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=NBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M12 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as M2, 100 uA into M11} 1440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l14 lab=sink_bias}
C {lab_pin.sym} 1420 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M11 L=4 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and at low density, so that M10 still sinks at 0.3 V at ss} 1840 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=sink_bias}
C {lab_pin.sym} 1820 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=sink_bias}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M10 L=4 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice M11, 200 uA out of the master} 2240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=master}
C {lab_pin.sym} 2220 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l24 lab=sink_bias}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M1 L=0.15 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M5 at 1/20} 240 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l26 lab=master_source}
C {lab_pin.sym} 220 300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M13 L=2 W=25 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {master, M6 at 1/23} 640 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=master_source}
C {lab_pin.sym} 620 330 0 1 {name=l30 lab=master}
C {lab_pin.sym} 620 300 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=master}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 300 0 0 {name=R1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {gate filter, 2 Mohm with about 52 pF, corner near 1.5 kHz} 1020 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 270 0 0 {name=l33 lab=master}
C {lab_pin.sym} 1000 330 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 980 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M20 L=10 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {filter capacitor, with M21 sized so that R1 adds 3 pA at M at 1 MHz} 1440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 270 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1420 330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1420 300 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l39 lab=gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=M21 L=10 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as M20} 1840 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1820 330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1820 300 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=l43 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bypasses R1 while the tail is off and for about 90 ns after it starts} 2240 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 270 0 1 {name=l44 lab=gate}
C {lab_pin.sym} 2220 330 0 1 {name=l45 lab=master}
C {lab_pin.sym} 2220 300 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=l47 lab=bypass}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M5 L=0.15 W=600 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {source switch, about 20 mV at 4 mA} 240 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=l49 lab=source}
C {lab_pin.sym} 220 600 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=enable_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M6 L=2 W=575 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail, 23 times M13 for 4.6 mA, 0.6 V overdrive and 1150 um2 against thermal and flicker noise} 640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l52 lab=source}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=M}
C {lab_pin.sym} 620 600 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=M15 L=2 W=391 nf=34 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gives back the charge that M6 draws from the gate at enable, 0.68 times M6} 1040 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=l56 lab=enable_n}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=enable_n}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l59 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M22 L=2 W=600 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {9 pF, shunts the noise of M5 near twice the carrier} 1440 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1420 630 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l63 lab=source}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds M low when off} 1840 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l64 lab=M}
C {lab_pin.sym} 1820 630 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l67 lab=enable_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M7 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable gate, tail on only while a pair is on, which otherwise lets it lift the tank to VDD} 240 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 1 {name=l100a lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l100b lab=enable_n}
C {lab_pin.sym} 220 900 0 1 {name=l100c lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l100d lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M8 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked at twice the width, drives M5 and M15 in about 1 ns} 640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l101a lab=enable_n}
C {lab_pin.sym} 620 930 0 1 {name=l101b lab=enable_stack}
C {lab_pin.sym} 620 900 0 1 {name=l101c lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l101d lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M23 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up at half strength, turn-off is not timed} 240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1170 0 1 {name=l102a lab=VDD}
C {lab_pin.sym} 220 1230 0 1 {name=l102b lab=enable_pull}
C {lab_pin.sym} 220 1200 0 1 {name=l102c lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l102d lab=EN_OUTER}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M24 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M23} 640 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 1 {name=l103a lab=enable_pull}
C {lab_pin.sym} 620 1230 0 1 {name=l103b lab=enable_n}
C {lab_pin.sym} 620 1200 0 1 {name=l103c lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l103d lab=EN_INNER}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M25 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M8} 1040 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1170 0 1 {name=l104a lab=enable_stack}
C {lab_pin.sym} 1020 1230 0 1 {name=l104b lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l104c lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l104d lab=EN_OUTER}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M26 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M8} 1440 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 0 1 {name=l105a lab=enable_stack}
C {lab_pin.sym} 1420 1230 0 1 {name=l105b lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l105c lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l105d lab=EN_INNER}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=M16 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA from M2} 1040 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 870 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1020 930 0 1 {name=l77 lab=timer}
C {lab_pin.sym} 1020 900 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l79 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {resets the timer while the tail is off} 1440 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 870 0 1 {name=l80 lab=timer}
C {lab_pin.sym} 1420 930 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l83 lab=enable_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, about 90 ns to the inverter threshold} 1820 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 0 {name=l84 lab=timer}
C {lab_pin.sym} 1800 930 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 2240 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 870 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2220 930 0 1 {name=l87 lab=bypass}
C {lab_pin.sym} 2220 900 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 2180 900 0 0 {name=l89 lab=timer}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 2640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 870 0 1 {name=l90 lab=bypass}
C {lab_pin.sym} 2620 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2620 900 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2580 900 0 0 {name=l93 lab=timer}
