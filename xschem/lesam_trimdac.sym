v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
L 4 0 -110 0 -90 {}
T {VDD} 4 -88 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 90 0 110 {}
T {VSS} 4 76 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 4 -90 -70 -70 -70 {}
T {DB} -65 -76 0 0 0.2 0.2 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=DB dir=in}
L 4 -90 -50 -70 -50 {}
T {C0} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=C0 dir=in}
L 4 -90 -30 -70 -30 {}
T {C1} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=C1 dir=in}
L 4 -90 -10 -70 -10 {}
T {C2} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=C2 dir=in}
L 4 -90 10 -70 10 {}
T {C3} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=C3 dir=in}
L 4 -90 30 -70 30 {}
T {C4} -65 24 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=C4 dir=in}
L 4 -90 50 -70 50 {}
T {C5} -65 44 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=C5 dir=in}
L 4 -90 70 -70 70 {}
T {XU} -65 64 0 0 0.2 0.2 {}
B 5 -92.5 67.5 -87.5 72.5 {name=XU dir=in}
L 4 70 -70 90 -70 {}
T {FIN_S} 65 -76 0 1 0.2 0.2 {}
B 5 87.5 -72.5 92.5 -67.5 {name=FIN_S dir=inout}
L 4 70 -50 90 -50 {}
T {FIN_T} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=FIN_T dir=inout}
T {@symname} -70 114 0 0 0.2 0.2 {}
T {@name} -70 -108 0 0 0.2 0.2 {}
