v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -50 90 -50 90 50 -90 50 -90 -50 {}
L 4 0 -70 0 -50 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 50 0 70 {}
T {VSS} 4 36 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 -110 -30 -90 -30 {}
T {NB} -85 -36 0 0 0.2 0.2 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=NB dir=in}
L 4 -110 -10 -90 -10 {}
T {PB} -85 -16 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=PB dir=in}
L 4 -110 10 -90 10 {}
T {CORE_EN} -85 4 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=CORE_EN dir=in}
L 4 -110 30 -90 30 {}
T {SENSE_ON} -85 24 0 0 0.2 0.2 {}
B 5 -112.5 27.5 -107.5 32.5 {name=SENSE_ON dir=in}
L 4 90 -30 110 -30 {}
T {OUT_S} 85 -36 0 1 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=OUT_S dir=out}
L 4 90 -10 110 -10 {}
T {OUT_T} 85 -16 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=OUT_T dir=out}
T {@symname} -90 74 0 0 0.2 0.2 {}
T {@name} -90 -68 0 0 0.2 0.2 {}
