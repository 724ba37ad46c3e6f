v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -50 -76 0 0 0.3 0.3 {}
T {@name} 105 -92 0 0 0.2 0.2 {}
T {half of the sleepy-stack 10T cell: P, Na over Nb, sleep S across Nb, access A} -100 84 0 0 0.15 0.15 {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BL dir=inout}
L 4 -120 -60 -100 -60 {}
T {BL} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=WL dir=inout}
L 4 -120 -30 -100 -30 {}
T {WL} -95 -34 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WK dir=inout}
L 4 -120 0 -100 0 {}
T {WK} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=IN dir=inout}
L 4 -120 30 -100 30 {}
T {IN} -95 26 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=inout}
L 4 100 -60 120 -60 {}
T {OUT} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
L 4 100 0 120 0 {}
T {VDD} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
L 4 100 30 120 30 {}
T {VSS} 95 26 0 1 0.2 0.2 {}
