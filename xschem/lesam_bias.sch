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
T {seven loop units, 100 nA; PG carries eleven units in all, about 0.6 pF} 1320 200 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MG0 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l93 lab=SG}
C {lab_pin.sym} 980 550 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 940 520 0 0 {name=l95 lab=NB}
C {lab_pin.sym} 980 520 0 0 {name=l96 lab=VSS}
T {four NB units, 400 nA} 1000 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MG1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l97 lab=SG}
C {lab_pin.sym} 1300 550 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 1300 520 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MG2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l101 lab=SG}
C {lab_pin.sym} 1620 550 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l103 lab=NB}
C {lab_pin.sym} 1620 520 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MG3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 520 0 0 {name=MPB0 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 550 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 2580 490 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2540 520 0 0 {name=l115 lab=PB}
C {lab_pin.sym} 2580 520 0 0 {name=l116 lab=VDD}
T {PB diode, two core units: 16 loads stay under 10x} 2600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 520 0 0 {name=MPB1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 550 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 2900 490 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2860 520 0 0 {name=l119 lab=PB}
C {lab_pin.sym} 2900 520 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MH L=12 W=11.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l121 lab=SH}
C {lab_pin.sym} 20 750 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l123 lab=PB}
C {lab_pin.sym} 20 780 0 0 {name=l124 lab=VDD}
T {L 12 for matching (141 um2, 0.9 mV sigma), W sets DB to 8 I_U, 150 nA at tt} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 780 0 0 {name=MHC L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l125 lab=DB}
C {lab_pin.sym} 340 750 0 0 {name=l126 lab=SH}
C {lab_pin.sym} 300 780 0 0 {name=l127 lab=PC}
C {lab_pin.sym} 340 780 0 0 {name=l128 lab=VDD}
T {cascode} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=MDB0 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l129 lab=DB}
C {lab_pin.sym} 660 810 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l131 lab=DB}
C {lab_pin.sym} 660 780 0 0 {name=l132 lab=VSS}
T {eight DAC units, one instance each} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=MDB1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l133 lab=DB}
C {lab_pin.sym} 980 810 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 940 780 0 0 {name=l135 lab=DB}
C {lab_pin.sym} 980 780 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 780 0 0 {name=MDB2 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l137 lab=DB}
C {lab_pin.sym} 1300 810 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1260 780 0 0 {name=l139 lab=DB}
C {lab_pin.sym} 1300 780 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MDB3 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l141 lab=DB}
C {lab_pin.sym} 1620 810 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l143 lab=DB}
C {lab_pin.sym} 1620 780 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 0 {name=MDB4 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l145 lab=DB}
C {lab_pin.sym} 1940 810 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1900 780 0 0 {name=l147 lab=DB}
C {lab_pin.sym} 1940 780 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 780 0 0 {name=MDB5 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l149 lab=DB}
C {lab_pin.sym} 2260 810 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 2220 780 0 0 {name=l151 lab=DB}
C {lab_pin.sym} 2260 780 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 780 0 0 {name=MDB6 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 750 0 0 {name=l153 lab=DB}
C {lab_pin.sym} 2580 810 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2540 780 0 0 {name=l155 lab=DB}
C {lab_pin.sym} 2580 780 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 780 0 0 {name=MDB7 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 750 0 0 {name=l157 lab=DB}
C {lab_pin.sym} 2900 810 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2860 780 0 0 {name=l159 lab=DB}
C {lab_pin.sym} 2900 780 0 0 {name=l160 lab=VSS}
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
