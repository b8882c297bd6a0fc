v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 40 0 60 {}
T {VSS} 4 26 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
T {EN} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
L 4 -80 20 -60 20 {}
T {B} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=inout}
L 4 60 -20 80 -20 {}
T {NB} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=NB dir=out}
L 4 60 0 80 0 {}
T {PB} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=PB dir=out}
L 4 60 20 80 20 {}
T {DB} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=DB dir=out}
T {@symname} -60 64 0 0 0.2 0.2 {}
T {@name} -60 -58 0 0 0.2 0.2 {}
