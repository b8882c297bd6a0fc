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
L 4 0 -70 0 -50 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 50 0 70 {}
T {VSS} 4 36 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 -80 -30 -60 -30 {}
T {CLK} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
L 4 -80 -10 -60 -10 {}
T {EN} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN dir=in}
L 4 60 -30 80 -30 {}
T {P1} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=P1 dir=out}
L 4 60 -10 80 -10 {}
T {P1B} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=P1B dir=out}
L 4 60 10 80 10 {}
T {P2} 55 4 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=P2 dir=out}
L 4 60 30 80 30 {}
T {P2B} 55 24 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=P2B dir=out}
T {@symname} -60 74 0 0 0.2 0.2 {}
T {@name} -60 -68 0 0 0.2 0.2 {}
