v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
L 4 0 -90 0 -70 {}
T {VDD} 4 -68 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 70 0 90 {}
T {VSS} 4 56 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {SEL} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SEL dir=in}
L 4 -100 -10 -80 -10 {}
T {OUT_S} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=OUT_S dir=inout}
L 4 -100 10 -80 10 {}
T {OUT_T} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OUT_T dir=inout}
L 4 80 -50 100 -50 {}
T {DS} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=DS dir=inout}
L 4 80 -30 100 -30 {}
T {DT} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=DT dir=inout}
L 4 80 -10 100 -10 {}
T {LS} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=LS dir=inout}
L 4 80 10 100 10 {}
T {LT} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=LT dir=inout}
L 4 80 30 100 30 {}
T {NB} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=NB dir=in}
L 4 80 50 100 50 {}
T {PB} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=PB dir=in}
L 4 -100 30 -80 30 {}
T {NBS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=NBS dir=out}
L 4 -100 50 -80 50 {}
T {PBS} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=PBS dir=out}
T {@symname} -80 94 0 0 0.2 0.2 {}
T {@name} -80 -88 0 0 0.2 0.2 {}
