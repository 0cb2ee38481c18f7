v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=EN_OUTER dir=in}
T {EN_OUTER} -55 -56 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN_INNER dir=in}
T {EN_INNER} -55 -36 0 0 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUTER dir=out}
T {OUTER} 55 -56 0 1 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=INNER dir=out}
T {INNER} 55 -36 0 1 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
T {VDD} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {VSS} -55 44 0 0 0.2 0.2 {}
T {@symname} -50 75 0 0 0.25 0.25 {}
T {@name} -50 -90 0 0 0.25 0.25 {}
