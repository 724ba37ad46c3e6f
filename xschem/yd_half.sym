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
T {@symname} -95 -118 0 0 0.2 0.2 {}
T {@name} -95 100 0 0 0.2 0.2 {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -20 -140 -20 -95 {}
L 4 -14 -88 -14 -52 {}
L 4 -20 -85 -20 -55 {}
L 4 -14 -82 0 -82 {}
L 4 0 -82 0 -95 {}
L 4 -14 -58 0 -58 {}
L 4 0 -58 0 -40 {}
L 4 -20 -95 0 -95 {}
A 4 -24 -70 4 0 360 {}
L 4 -55 -70 -28 -70 {}
L 4 -120 -40 0 -40 {}
L 4 0 -40 0 -22 {}
L 4 -14 -28 -14 8 {}
L 4 -20 -25 -20 5 {}
L 4 -14 -22 0 -22 {}
L 4 -14 2 0 2 {}
L 4 0 2 0 38 {}
L 4 -55 -10 -20 -10 {}
L 4 -14 32 -14 68 {}
L 4 -20 35 -20 65 {}
L 4 -14 38 0 38 {}
L 4 -14 62 0 62 {}
L 4 0 62 0 100 {}
L 4 -55 50 -20 50 {}
L 4 -55 -70 -55 50 {}
L 4 -120 -10 -55 -10 {}
L 4 0 20 60 20 {}
L 4 60 20 60 38 {}
L 4 46 32 46 68 {}
L 4 40 35 40 65 {}
L 4 46 38 60 38 {}
L 4 46 62 60 62 {}
L 4 60 62 60 100 {}
L 4 40 50 120 50 {}
L 4 -20 100 60 100 {}
L 4 -20 100 -20 140 {}
L 4 0 -40 35 -40 {}
L 4 35 -40 35 -54 {}
L 4 65 -54 65 -40 {}
L 4 65 -40 120 -40 {}
L 4 32 -54 68 -54 {}
L 4 35 -60 65 -60 {}
L 4 50 -60 50 -140 {}
T {P} -45 -92 0 0 0.15 0.15 {}
T {Na} -50 -32 0 0 0.15 0.15 {}
T {Nb} -50 28 0 0 0.15 0.15 {}
T {S} 68 28 0 0 0.15 0.15 {}
T {A} 72 -66 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=BL dir=inout}
B 5 47.5 -142.5 52.5 -137.5 {name=WL dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=WK dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=IN dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUT dir=inout}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VDD dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=VSS dir=inout}
T {BL} 110 -56 0 1 0.15 0.15 {}
T {WL} 54 -136 0 0 0.15 0.15 {}
T {WK} 110 34 0 1 0.15 0.15 {}
T {IN} -95 -8 0 0 0.15 0.15 {}
T {OUT} -95 -56 0 0 0.15 0.15 {}
T {VDD} -16 -136 0 0 0.15 0.15 {}
T {VSS} -16 120 0 0 0.15 0.15 {}
