v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=A}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=B}
C {opin.sym} -400 -500 0 0 {name=p6 lab=NB}
C {opin.sym} -400 -480 0 0 {name=p7 lab=PB}
C {opin.sym} -400 -460 0 0 {name=p8 lab=DB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SA}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {loop mirror, W/L 1/12 at I0 (14 nA): moderate inversion, 3.1 mV sigma a device} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MP2 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=SA}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MPA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=SA}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=PC}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {cascode holds VSD of MP1, MP2 at the diode value, so I0 does not move with VDD} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP3 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
T {loop diode, the unit of every PG mirror} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=A}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {1x of the 1:32 pair} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=B}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
T {copies the sc current to PG, same device as MN3} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MN2C L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=S2}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=NC}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VSS}
T {cascode, VDS of MN2 near that of MN3} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MN3 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=B}
C {lab_pin.sym} 2260 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=B}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VSS}
T {32x diode sinks the sc current: I0 = n UT ln 32 / Req, 14 nA at tt} 2280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MC1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l33 lab=PC}
C {lab_pin.sym} 2580 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 2540 0 0 0 {name=l35 lab=A}
C {lab_pin.sym} 2580 0 0 0 {name=l36 lab=VSS}
T {I0 copy into the pfet stack} 2600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 0 0 0 {name=MC2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 30 0 0 {name=l37 lab=PCM}
C {lab_pin.sym} 2900 -30 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 2860 0 0 0 {name=l39 lab=PCM}
C {lab_pin.sym} 2900 0 0 0 {name=l40 lab=VDD}
T {PC two loop diodes below VDD} 2920 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MC3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l41 lab=PC}
C {lab_pin.sym} 20 230 0 0 {name=l42 lab=PCM}
C {lab_pin.sym} -20 260 0 0 {name=l43 lab=PC}
C {lab_pin.sym} 20 260 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=MC4 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l45 lab=NC}
C {lab_pin.sym} 340 230 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 340 260 0 0 {name=l48 lab=VDD}
T {I0 copy into the nfet stack} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MC5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l49 lab=NCM}
C {lab_pin.sym} 660 290 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l51 lab=NCM}
C {lab_pin.sym} 660 260 0 0 {name=l52 lab=VSS}
T {NC two loop diodes above VSS} 680 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MC6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l53 lab=NC}
C {lab_pin.sym} 980 290 0 0 {name=l54 lab=NCM}
C {lab_pin.sym} 940 260 0 0 {name=l55 lab=NC}
C {lab_pin.sym} 980 260 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 260 0 0 {name=MF0 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l57 lab=SF}
C {lab_pin.sym} 1300 230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1260 260 0 0 {name=l59 lab=PG}
C {lab_pin.sym} 1300 260 0 0 {name=l60 lab=VDD}
T {seven loop units, 100 nA; PG carries twelve units in all, about 0.65 pF} 1320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=MF1 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l61 lab=SF}
C {lab_pin.sym} 1620 230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1580 260 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 1620 260 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 260 0 0 {name=MF2 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l65 lab=SF}
C {lab_pin.sym} 1940 230 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1900 260 0 0 {name=l67 lab=PG}
C {lab_pin.sym} 1940 260 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 260 0 0 {name=MF3 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l69 lab=SF}
C {lab_pin.sym} 2260 230 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 2220 260 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 2260 260 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 260 0 0 {name=MF4 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 290 0 0 {name=l73 lab=SF}
C {lab_pin.sym} 2580 230 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2540 260 0 0 {name=l75 lab=PG}
C {lab_pin.sym} 2580 260 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 260 0 0 {name=MF5 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 290 0 0 {name=l77 lab=SF}
C {lab_pin.sym} 2900 230 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 2860 260 0 0 {name=l79 lab=PG}
C {lab_pin.sym} 2900 260 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MF6 L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l81 lab=SF}
C {lab_pin.sym} 20 490 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l83 lab=PG}
C {lab_pin.sym} 20 520 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 520 0 0 {name=MFC L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 340 490 0 0 {name=l86 lab=SF}
C {lab_pin.sym} 300 520 0 0 {name=l87 lab=PC}
C {lab_pin.sym} 340 520 0 0 {name=l88 lab=VDD}
T {cascode} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MNB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l89 lab=NB}
C {lab_pin.sym} 660 550 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 660 520 0 0 {name=l92 lab=VSS}
T {NB diode, one core unit} 680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MG0 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l93 lab=SG}
C {lab_pin.sym} 980 550 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 940 520 0 0 {name=l95 lab=NB}
C {lab_pin.sym} 980 520 0 0 {name=l96 lab=VSS}
T {eight NB units, 800 nA} 1000 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MG1 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l97 lab=SG}
C {lab_pin.sym} 1300 550 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 1300 520 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MG2 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l101 lab=SG}
C {lab_pin.sym} 1620 550 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l103 lab=NB}
C {lab_pin.sym} 1620 520 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MG3 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l105 lab=SG}
C {lab_pin.sym} 1940 550 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1900 520 0 0 {name=l107 lab=NB}
C {lab_pin.sym} 1940 520 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 0 {name=MGC L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 2260 550 0 0 {name=l110 lab=SG}
C {lab_pin.sym} 2220 520 0 0 {name=l111 lab=NC}
C {lab_pin.sym} 2260 520 0 0 {name=l112 lab=VSS}
T {cascode} 2280 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 520 0 0 {name=MPB0 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 550 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 2580 490 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2540 520 0 0 {name=l115 lab=PB}
C {lab_pin.sym} 2580 520 0 0 {name=l116 lab=VDD}
T {PB diode, two core units 8/4: 16 loads stay under 10x} 2600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 520 0 0 {name=MPB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 550 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 2900 490 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2860 520 0 0 {name=l119 lab=PB}
C {lab_pin.sym} 2900 520 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 780 0 0 {name=MHC L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l125 lab=DB}
C {lab_pin.sym} 340 750 0 0 {name=l126 lab=SH}
C {lab_pin.sym} 300 780 0 0 {name=l127 lab=RC}
C {lab_pin.sym} 340 780 0 0 {name=l128 lab=VDD}
T {cascode} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MDB L=12 W=3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l129 lab=DB}
C {lab_pin.sym} 660 810 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l131 lab=DB}
C {lab_pin.sym} 660 780 0 0 {name=l132 lab=VSS}
T {eight DAC units as mult} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l161 lab=ST}
C {lab_pin.sym} 20 1010 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l163 lab=ENB}
C {lab_pin.sym} 20 1040 0 0 {name=l164 lab=VDD}
T {start-up} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1040 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l165 lab=ST2}
C {lab_pin.sym} 340 1010 0 0 {name=l166 lab=ST}
C {lab_pin.sym} 300 1040 0 0 {name=l167 lab=NC}
C {lab_pin.sym} 340 1040 0 0 {name=l168 lab=VDD}
T {weak pull-up from NC: full on while the loop is off, nearly off once NC is up} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1040 0 0 {name=MS6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l169 lab=Y}
C {lab_pin.sym} 660 1010 0 0 {name=l170 lab=ST2}
C {lab_pin.sym} 620 1040 0 0 {name=l171 lab=NC}
C {lab_pin.sym} 660 1040 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=MS3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l173 lab=Y}
C {lab_pin.sym} 980 1070 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 940 1040 0 0 {name=l175 lab=NB}
C {lab_pin.sym} 980 1040 0 0 {name=l176 lab=VSS}
T {NB unit overrides the pull-up when running} 1000 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l177 lab=Y}
C {lab_pin.sym} 1300 1070 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1260 1040 0 0 {name=l179 lab=ENB}
C {lab_pin.sym} 1300 1040 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=MS5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l181 lab=PG}
C {lab_pin.sym} 1620 1070 0 0 {name=l182 lab=A}
C {lab_pin.sym} 1580 1040 0 0 {name=l183 lab=Y}
C {lab_pin.sym} 1620 1040 0 0 {name=l184 lab=VSS}
T {joins PG to A while the loop is off, L 4 limits the overshoot} 1640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1040 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l185 lab=ENB}
C {lab_pin.sym} 1940 1010 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 1900 1040 0 0 {name=l187 lab=EN}
C {lab_pin.sym} 1940 1040 0 0 {name=l188 lab=VDD}
T {power-down} 1960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1040 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l189 lab=ENB}
C {lab_pin.sym} 2260 1070 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 2220 1040 0 0 {name=l191 lab=EN}
C {lab_pin.sym} 2260 1040 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1040 0 0 {name=MX1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1070 0 0 {name=l193 lab=PG}
C {lab_pin.sym} 2580 1010 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 2540 1040 0 0 {name=l195 lab=EN}
C {lab_pin.sym} 2580 1040 0 0 {name=l196 lab=VDD}
T {L 1 on loop nodes keeps leakage low} 2600 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1040 0 0 {name=MX2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1010 0 0 {name=l197 lab=A}
C {lab_pin.sym} 2900 1070 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 2860 1040 0 0 {name=l199 lab=ENB}
C {lab_pin.sym} 2900 1040 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MX3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l201 lab=B}
C {lab_pin.sym} 20 1330 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l203 lab=ENB}
C {lab_pin.sym} 20 1300 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=MX4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l205 lab=NB}
C {lab_pin.sym} 340 1330 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 300 1300 0 0 {name=l207 lab=ENB}
C {lab_pin.sym} 340 1300 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MX5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l209 lab=PB}
C {lab_pin.sym} 660 1270 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 620 1300 0 0 {name=l211 lab=EN}
C {lab_pin.sym} 660 1300 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MX6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l213 lab=DB}
C {lab_pin.sym} 980 1330 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 940 1300 0 0 {name=l215 lab=ENB}
C {lab_pin.sym} 980 1300 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1300 0 0 {name=MX7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l217 lab=PC}
C {lab_pin.sym} 1300 1270 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 1260 1300 0 0 {name=l219 lab=EN}
C {lab_pin.sym} 1300 1300 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MX8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l221 lab=NC}
C {lab_pin.sym} 1620 1330 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1580 1300 0 0 {name=l223 lab=ENB}
C {lab_pin.sym} 1620 1300 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MQ1A L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 20 1590 0 0 {name=l226 lab=RM1}
C {lab_pin.sym} -20 1560 0 0 {name=l227 lab=RP}
C {lab_pin.sym} 20 1560 0 0 {name=l228 lab=VDD}
T {resistor loop mirror, two W/L 4/20 in series: strong inversion and long L, about 1% sigma} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1560 0 0 {name=MQ1B L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l229 lab=RM1}
C {lab_pin.sym} 340 1590 0 0 {name=l230 lab=RG1}
C {lab_pin.sym} 300 1560 0 0 {name=l231 lab=RP}
C {lab_pin.sym} 340 1560 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1560 0 0 {name=MQ2A L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 660 1590 0 0 {name=l234 lab=RM2}
C {lab_pin.sym} 620 1560 0 0 {name=l235 lab=RP}
C {lab_pin.sym} 660 1560 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1560 0 0 {name=MQ2B L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l237 lab=RM2}
C {lab_pin.sym} 980 1590 0 0 {name=l238 lab=RP2}
C {lab_pin.sym} 940 1560 0 0 {name=l239 lab=RP}
C {lab_pin.sym} 980 1560 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1560 0 0 {name=MQ3A L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1300 1590 0 0 {name=l242 lab=RM3}
C {lab_pin.sym} 1260 1560 0 0 {name=l243 lab=RP}
C {lab_pin.sym} 1300 1560 0 0 {name=l244 lab=VDD}
T {DB feed, the loop current into the 8-unit DB diode} 1320 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1560 0 0 {name=MQ3B L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l245 lab=RM3}
C {lab_pin.sym} 1620 1590 0 0 {name=l246 lab=SH}
C {lab_pin.sym} 1580 1560 0 0 {name=l247 lab=RP}
C {lab_pin.sym} 1620 1560 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1560 0 0 {name=MQ1C L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 0 {name=l249 lab=RG1}
C {lab_pin.sym} 1940 1590 0 0 {name=l250 lab=RG}
C {lab_pin.sym} 1900 1560 0 0 {name=l251 lab=RC}
C {lab_pin.sym} 1940 1560 0 0 {name=l252 lab=VDD}
T {cascodes on RC, every mirror stack at the same VSD} 1960 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1560 0 0 {name=MQ2C L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 0 {name=l253 lab=RP2}
C {lab_pin.sym} 2260 1590 0 0 {name=l254 lab=RP}
C {lab_pin.sym} 2220 1560 0 0 {name=l255 lab=RC}
C {lab_pin.sym} 2260 1560 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=MQBA L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l258 lab=RMB}
C {lab_pin.sym} -20 1820 0 0 {name=l259 lab=RC}
C {lab_pin.sym} 20 1820 0 0 {name=l260 lab=VDD}
T {RC diode, two W/L 2/20 in series: 120 mV beyond saturation on every stack and cascode} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1820 0 0 {name=MQBB L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l261 lab=RMB}
C {lab_pin.sym} 340 1850 0 0 {name=l262 lab=RC}
C {lab_pin.sym} 300 1820 0 0 {name=l263 lab=RC}
C {lab_pin.sym} 340 1820 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1820 0 0 {name=MRB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l265 lab=RC}
C {lab_pin.sym} 660 1850 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 620 1820 0 0 {name=l267 lab=RG}
C {lab_pin.sym} 660 1820 0 0 {name=l268 lab=VSS}
T {loop current into RC} 680 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1820 0 0 {name=MR1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l269 lab=RG}
C {lab_pin.sym} 980 1850 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 940 1820 0 0 {name=l271 lab=RG}
C {lab_pin.sym} 980 1820 0 0 {name=l272 lab=VSS}
T {1x of the 1:8 pair, weak inversion at 150 nA} 1000 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1820 0 0 {name=MR2 L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l273 lab=RD}
C {lab_pin.sym} 1300 1850 0 0 {name=l274 lab=RS}
C {lab_pin.sym} 1260 1820 0 0 {name=l275 lab=RG}
C {lab_pin.sym} 1300 1820 0 0 {name=l276 lab=VSS}
T {8x, I = n UT ln 8 / R2} 1320 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1820 0 0 {name=MR2C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 1790 0 0 {name=l305 lab=RP}
C {lab_pin.sym} 3860 1850 0 0 {name=l306 lab=RD}
C {lab_pin.sym} 3820 1820 0 0 {name=l307 lab=NC}
C {lab_pin.sym} 3860 1820 0 0 {name=l308 lab=VSS}
T {cascode on NC, the step moves 2% over VDD without it} 3880 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R2_0 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l309 lab=RS}
C {lab_pin.sym} 0 2110 0 0 {name=l310 lab=RR1}
C {lab_pin.sym} -20 2080 0 0 {name=l311 lab=VSS}
T {R2, fifteen segments drawn as R_T: step = n UT ln 8 / 60 at any res or cap corner} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2080 0 0 {name=R2_1 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2050 0 0 {name=l312 lab=RR1}
C {lab_pin.sym} 200 2110 0 0 {name=l313 lab=RR2}
C {lab_pin.sym} 180 2080 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 2080 0 0 {name=R2_2 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2050 0 0 {name=l315 lab=RR2}
C {lab_pin.sym} 400 2110 0 0 {name=l316 lab=RR3}
C {lab_pin.sym} 380 2080 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2080 0 0 {name=R2_3 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2050 0 0 {name=l318 lab=RR3}
C {lab_pin.sym} 600 2110 0 0 {name=l319 lab=RR4}
C {lab_pin.sym} 580 2080 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 2080 0 0 {name=R2_4 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2050 0 0 {name=l321 lab=RR4}
C {lab_pin.sym} 800 2110 0 0 {name=l322 lab=RR5}
C {lab_pin.sym} 780 2080 0 0 {name=l323 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 2080 0 0 {name=R2_5 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2050 0 0 {name=l324 lab=RR5}
C {lab_pin.sym} 1000 2110 0 0 {name=l325 lab=RR6}
C {lab_pin.sym} 980 2080 0 0 {name=l326 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2080 0 0 {name=R2_6 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l327 lab=RR6}
C {lab_pin.sym} 1200 2110 0 0 {name=l328 lab=RR7}
C {lab_pin.sym} 1180 2080 0 0 {name=l329 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 2080 0 0 {name=R2_7 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2050 0 0 {name=l330 lab=RR7}
C {lab_pin.sym} 1400 2110 0 0 {name=l331 lab=RR8}
C {lab_pin.sym} 1380 2080 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 2080 0 0 {name=R2_8 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2050 0 0 {name=l333 lab=RR8}
C {lab_pin.sym} 1600 2110 0 0 {name=l334 lab=RR9}
C {lab_pin.sym} 1580 2080 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 2080 0 0 {name=R2_9 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2050 0 0 {name=l336 lab=RR9}
C {lab_pin.sym} 1800 2110 0 0 {name=l337 lab=RR10}
C {lab_pin.sym} 1780 2080 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 2080 0 0 {name=R2_10 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2050 0 0 {name=l339 lab=RR10}
C {lab_pin.sym} 2000 2110 0 0 {name=l340 lab=RR11}
C {lab_pin.sym} 1980 2080 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 2080 0 0 {name=R2_11 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2050 0 0 {name=l342 lab=RR11}
C {lab_pin.sym} 2200 2110 0 0 {name=l343 lab=RR12}
C {lab_pin.sym} 2180 2080 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 2080 0 0 {name=R2_12 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2050 0 0 {name=l345 lab=RR12}
C {lab_pin.sym} 2400 2110 0 0 {name=l346 lab=RR13}
C {lab_pin.sym} 2380 2080 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2080 0 0 {name=R2_13 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 2050 0 0 {name=l348 lab=RR13}
C {lab_pin.sym} 2600 2110 0 0 {name=l349 lab=RR14}
C {lab_pin.sym} 2580 2080 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 2080 0 0 {name=R2_14 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2050 0 0 {name=l351 lab=RR14}
C {lab_pin.sym} 2800 2110 0 0 {name=l352 lab=VSS}
C {lab_pin.sym} 2780 2080 0 0 {name=l353 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MRU L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l354 lab=VDD}
C {lab_pin.sym} 20 2370 0 0 {name=l355 lab=RK}
C {lab_pin.sym} -20 2340 0 0 {name=l356 lab=PG}
C {lab_pin.sym} 20 2340 0 0 {name=l357 lab=VDD}
T {start-up, one PG unit pulls RK up} 40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2340 0 0 {name=MRD L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l358 lab=RK}
C {lab_pin.sym} 340 2370 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 300 2340 0 0 {name=l360 lab=DB}
C {lab_pin.sym} 340 2340 0 0 {name=l361 lab=VSS}
T {RK falls once DB is within about 100 mV of its level} 360 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2340 0 0 {name=MRK L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l362 lab=RP}
C {lab_pin.sym} 660 2370 0 0 {name=l363 lab=RG}
C {lab_pin.sym} 620 2340 0 0 {name=l364 lab=RK}
C {lab_pin.sym} 660 2340 0 0 {name=l365 lab=VSS}
T {kick} 680 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2340 0 0 {name=MRP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l366 lab=VDD}
C {lab_pin.sym} 980 2370 0 0 {name=l367 lab=DB}
C {lab_pin.sym} 940 2340 0 0 {name=l368 lab=RK}
C {lab_pin.sym} 980 2340 0 0 {name=l369 lab=VSS}
T {DB precharge while RK is high} 1000 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2340 0 0 {name=MRKC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l370 lab=RC}
C {lab_pin.sym} 1300 2370 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 1260 2340 0 0 {name=l372 lab=RK}
C {lab_pin.sym} 1300 2340 0 0 {name=l373 lab=VSS}
T {cascodes on during the kick, since RC comes from the loop itself} 1320 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2340 0 0 {name=MRX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l374 lab=VDD}
C {lab_pin.sym} 1620 2370 0 0 {name=l375 lab=RP}
C {lab_pin.sym} 1580 2340 0 0 {name=l376 lab=EN}
C {lab_pin.sym} 1620 2340 0 0 {name=l377 lab=VDD}
T {power-down} 1640 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2340 0 0 {name=MRX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 0 {name=l378 lab=RG}
C {lab_pin.sym} 1940 2370 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 1900 2340 0 0 {name=l380 lab=ENB}
C {lab_pin.sym} 1940 2340 0 0 {name=l381 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2340 0 0 {name=MRX3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 0 {name=l382 lab=RK}
C {lab_pin.sym} 2260 2370 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 2220 2340 0 0 {name=l384 lab=ENB}
C {lab_pin.sym} 2260 2340 0 0 {name=l385 lab=VSS}
