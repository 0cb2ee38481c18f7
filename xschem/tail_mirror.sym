v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=IREF dir=inout}
T {IREF} -55 -76 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=EN dir=in}
T {EN} -55 -56 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN_OUTER dir=in}
T {EN_OUTER} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN_INNER dir=in}
T {EN_INNER} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=M dir=inout}
T {M} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=NBIAS dir=inout}
T {NBIAS} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VDD dir=inout}
T {VDD} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
T {VSS} -55 64 0 0 0.2 0.2 {}
T {@symname} -50 95 0 0 0.25 0.25 {}
T {@name} -50 -110 0 0 0.25 0.25 {}
