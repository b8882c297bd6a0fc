v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
L 4 0 -70 0 -50 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 50 0 70 {}
T {VSS} 4 36 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 -90 -20 -70 -20 {}
T {DB} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=DB dir=in}
L 4 -90 20 -70 20 {}
T {RD} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=RD dir=in}
L 4 70 -20 90 -20 {}
T {FIN_S} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=FIN_S dir=inout}
T {@symname} -70 74 0 0 0.2 0.2 {}
T {@name} -70 -68 0 0 0.2 0.2 {}
