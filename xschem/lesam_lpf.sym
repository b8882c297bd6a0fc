v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
T {IN} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN dir=inout}
L 4 -80 10 -60 10 {}
T {FIN} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=FIN dir=inout}
L 4 60 -10 80 -10 {}
T {OUT} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
L 4 0 30 0 50 {}
T {VSS} 4 16 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -60 54 0 0 0.2 0.2 {}
T {@name} -60 -48 0 0 0.2 0.2 {}
