v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {A} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=inout}
L 4 -80 -10 -60 -10 {}
T {B} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=inout}
L 4 -80 10 -60 10 {}
T {P1} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=P1 dir=in}
L 4 -80 30 -60 30 {}
T {P2} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=P2 dir=in}
L 4 0 50 0 70 {}
T {VSS} 4 36 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -60 74 0 0 0.2 0.2 {}
T {@name} -60 -68 0 0 0.2 0.2 {}
