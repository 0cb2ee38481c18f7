v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=REF dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=NBIAS dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {IN} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {REF} -75 -26 0 0 0.2 0.2 {}
L 4 100 -40 80 -40 {}
T {OUTP} 75 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {OUTN} 75 -26 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {NBIAS} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.2 0.2 {}
