v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -2000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -1980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -1960 0 0 {name=p3 lab=DB}
C {ipin.sym} -1000 -1940 0 0 {name=p4 lab=C0}
C {ipin.sym} -1000 -1920 0 0 {name=p5 lab=C1}
C {ipin.sym} -1000 -1900 0 0 {name=p6 lab=C2}
C {ipin.sym} -1000 -1880 0 0 {name=p7 lab=C3}
C {ipin.sym} -1000 -1860 0 0 {name=p8 lab=C4}
C {ipin.sym} -1000 -1840 0 0 {name=p9 lab=C5}
C {ipin.sym} -1000 -1820 0 0 {name=p10 lab=XU}
C {iopin.sym} -1000 -1800 0 0 {name=p11 lab=FIN_S}
C {iopin.sym} -1000 -1780 0 0 {name=p12 lab=FIN_T}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU0_1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=G0}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=DB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {group 0: 2^0 DB units, W/L = 3/12 for matching} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MU1_1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=G1}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=DB}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {group 1: 2^1 DB units, W/L = 3/12 for matching} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MU1_2 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 220 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MU2_1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=G2}
C {lab_pin.sym} 20 430 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
T {group 2: 2^2 DB units, W/L = 3/12 for matching} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MU2_2 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=G2}
C {lab_pin.sym} 220 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l19 lab=DB}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MU2_3 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=G2}
C {lab_pin.sym} 420 430 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MU2_4 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=G2}
C {lab_pin.sym} 620 430 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l27 lab=DB}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU3_1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=G3}
C {lab_pin.sym} 20 630 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=DB}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VSS}
T {group 3: 2^3 DB units, W/L = 3/12 for matching} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MU3_2 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=G3}
C {lab_pin.sym} 220 630 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l35 lab=DB}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MU3_3 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=G3}
C {lab_pin.sym} 420 630 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l39 lab=DB}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MU3_4 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=G3}
C {lab_pin.sym} 620 630 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MU3_5 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=G3}
C {lab_pin.sym} 820 630 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l47 lab=DB}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MU3_6 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l49 lab=G3}
C {lab_pin.sym} 1020 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 1020 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MU3_7 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=G3}
C {lab_pin.sym} 1220 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l55 lab=DB}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MU3_8 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l57 lab=G3}
C {lab_pin.sym} 1420 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l59 lab=DB}
C {lab_pin.sym} 1420 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MU4_1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=G4}
C {lab_pin.sym} 20 830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l63 lab=DB}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
T {group 4: 2^4 DB units, W/L = 3/12 for matching} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MU4_2 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=G4}
C {lab_pin.sym} 220 830 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l67 lab=DB}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MU4_3 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l69 lab=G4}
C {lab_pin.sym} 420 830 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l71 lab=DB}
C {lab_pin.sym} 420 800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MU4_4 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l73 lab=G4}
C {lab_pin.sym} 620 830 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l75 lab=DB}
C {lab_pin.sym} 620 800 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MU4_5 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l77 lab=G4}
C {lab_pin.sym} 820 830 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l79 lab=DB}
C {lab_pin.sym} 820 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MU4_6 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l81 lab=G4}
C {lab_pin.sym} 1020 830 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l83 lab=DB}
C {lab_pin.sym} 1020 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MU4_7 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l85 lab=G4}
C {lab_pin.sym} 1220 830 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l87 lab=DB}
C {lab_pin.sym} 1220 800 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MU4_8 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l89 lab=G4}
C {lab_pin.sym} 1420 830 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l91 lab=DB}
C {lab_pin.sym} 1420 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MU4_9 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l93 lab=G4}
C {lab_pin.sym} 1620 830 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1580 800 0 0 {name=l95 lab=DB}
C {lab_pin.sym} 1620 800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MU4_10 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l97 lab=G4}
C {lab_pin.sym} 1820 830 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1780 800 0 0 {name=l99 lab=DB}
C {lab_pin.sym} 1820 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MU4_11 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l101 lab=G4}
C {lab_pin.sym} 2020 830 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1980 800 0 0 {name=l103 lab=DB}
C {lab_pin.sym} 2020 800 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MU4_12 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l105 lab=G4}
C {lab_pin.sym} 2220 830 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2180 800 0 0 {name=l107 lab=DB}
C {lab_pin.sym} 2220 800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MU4_13 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l109 lab=G4}
C {lab_pin.sym} 2420 830 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2380 800 0 0 {name=l111 lab=DB}
C {lab_pin.sym} 2420 800 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MU4_14 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l113 lab=G4}
C {lab_pin.sym} 2620 830 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2580 800 0 0 {name=l115 lab=DB}
C {lab_pin.sym} 2620 800 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MU4_15 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l117 lab=G4}
C {lab_pin.sym} 2820 830 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2780 800 0 0 {name=l119 lab=DB}
C {lab_pin.sym} 2820 800 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MU4_16 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l121 lab=G4}
C {lab_pin.sym} 3020 830 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2980 800 0 0 {name=l123 lab=DB}
C {lab_pin.sym} 3020 800 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MU5_1 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l125 lab=G5}
C {lab_pin.sym} 20 1030 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l127 lab=DB}
C {lab_pin.sym} 20 1000 0 0 {name=l128 lab=VSS}
T {group 5: 2^5 DB units, W/L = 3/12 for matching} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MU5_2 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l129 lab=G5}
C {lab_pin.sym} 220 1030 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l131 lab=DB}
C {lab_pin.sym} 220 1000 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MU5_3 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l133 lab=G5}
C {lab_pin.sym} 420 1030 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l135 lab=DB}
C {lab_pin.sym} 420 1000 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MU5_4 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l137 lab=G5}
C {lab_pin.sym} 620 1030 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l139 lab=DB}
C {lab_pin.sym} 620 1000 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MU5_5 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l141 lab=G5}
C {lab_pin.sym} 820 1030 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l143 lab=DB}
C {lab_pin.sym} 820 1000 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MU5_6 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l145 lab=G5}
C {lab_pin.sym} 1020 1030 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l147 lab=DB}
C {lab_pin.sym} 1020 1000 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MU5_7 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l149 lab=G5}
C {lab_pin.sym} 1220 1030 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l151 lab=DB}
C {lab_pin.sym} 1220 1000 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MU5_8 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l153 lab=G5}
C {lab_pin.sym} 1420 1030 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l155 lab=DB}
C {lab_pin.sym} 1420 1000 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MU5_9 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l157 lab=G5}
C {lab_pin.sym} 1620 1030 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1580 1000 0 0 {name=l159 lab=DB}
C {lab_pin.sym} 1620 1000 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MU5_10 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l161 lab=G5}
C {lab_pin.sym} 1820 1030 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l163 lab=DB}
C {lab_pin.sym} 1820 1000 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MU5_11 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l165 lab=G5}
C {lab_pin.sym} 2020 1030 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l167 lab=DB}
C {lab_pin.sym} 2020 1000 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MU5_12 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l169 lab=G5}
C {lab_pin.sym} 2220 1030 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 2180 1000 0 0 {name=l171 lab=DB}
C {lab_pin.sym} 2220 1000 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MU5_13 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l173 lab=G5}
C {lab_pin.sym} 2420 1030 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 2380 1000 0 0 {name=l175 lab=DB}
C {lab_pin.sym} 2420 1000 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MU5_14 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l177 lab=G5}
C {lab_pin.sym} 2620 1030 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 2580 1000 0 0 {name=l179 lab=DB}
C {lab_pin.sym} 2620 1000 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MU5_15 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l181 lab=G5}
C {lab_pin.sym} 2820 1030 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 2780 1000 0 0 {name=l183 lab=DB}
C {lab_pin.sym} 2820 1000 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MU5_16 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l185 lab=G5}
C {lab_pin.sym} 3020 1030 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 2980 1000 0 0 {name=l187 lab=DB}
C {lab_pin.sym} 3020 1000 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MU5_17 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 0 0 {name=l189 lab=G5}
C {lab_pin.sym} 3220 1030 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 3180 1000 0 0 {name=l191 lab=DB}
C {lab_pin.sym} 3220 1000 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1000 0 0 {name=MU5_18 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 970 0 0 {name=l193 lab=G5}
C {lab_pin.sym} 3420 1030 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 3380 1000 0 0 {name=l195 lab=DB}
C {lab_pin.sym} 3420 1000 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MU5_19 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 970 0 0 {name=l197 lab=G5}
C {lab_pin.sym} 3620 1030 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 3580 1000 0 0 {name=l199 lab=DB}
C {lab_pin.sym} 3620 1000 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1000 0 0 {name=MU5_20 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 970 0 0 {name=l201 lab=G5}
C {lab_pin.sym} 3820 1030 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 3780 1000 0 0 {name=l203 lab=DB}
C {lab_pin.sym} 3820 1000 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1000 0 0 {name=MU5_21 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=l205 lab=G5}
C {lab_pin.sym} 4020 1030 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 3980 1000 0 0 {name=l207 lab=DB}
C {lab_pin.sym} 4020 1000 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1000 0 0 {name=MU5_22 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 970 0 0 {name=l209 lab=G5}
C {lab_pin.sym} 4220 1030 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 4180 1000 0 0 {name=l211 lab=DB}
C {lab_pin.sym} 4220 1000 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1000 0 0 {name=MU5_23 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 970 0 0 {name=l213 lab=G5}
C {lab_pin.sym} 4420 1030 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 4380 1000 0 0 {name=l215 lab=DB}
C {lab_pin.sym} 4420 1000 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1000 0 0 {name=MU5_24 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 970 0 0 {name=l217 lab=G5}
C {lab_pin.sym} 4620 1030 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 4580 1000 0 0 {name=l219 lab=DB}
C {lab_pin.sym} 4620 1000 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=MU5_25 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 970 0 0 {name=l221 lab=G5}
C {lab_pin.sym} 4820 1030 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 4780 1000 0 0 {name=l223 lab=DB}
C {lab_pin.sym} 4820 1000 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1000 0 0 {name=MU5_26 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 970 0 0 {name=l225 lab=G5}
C {lab_pin.sym} 5020 1030 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 4980 1000 0 0 {name=l227 lab=DB}
C {lab_pin.sym} 5020 1000 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1000 0 0 {name=MU5_27 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 970 0 0 {name=l229 lab=G5}
C {lab_pin.sym} 5220 1030 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 5180 1000 0 0 {name=l231 lab=DB}
C {lab_pin.sym} 5220 1000 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1000 0 0 {name=MU5_28 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 970 0 0 {name=l233 lab=G5}
C {lab_pin.sym} 5420 1030 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 5380 1000 0 0 {name=l235 lab=DB}
C {lab_pin.sym} 5420 1000 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1000 0 0 {name=MU5_29 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 970 0 0 {name=l237 lab=G5}
C {lab_pin.sym} 5620 1030 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 5580 1000 0 0 {name=l239 lab=DB}
C {lab_pin.sym} 5620 1000 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1000 0 0 {name=MU5_30 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 970 0 0 {name=l241 lab=G5}
C {lab_pin.sym} 5820 1030 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 5780 1000 0 0 {name=l243 lab=DB}
C {lab_pin.sym} 5820 1000 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1000 0 0 {name=MU5_31 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 970 0 0 {name=l245 lab=G5}
C {lab_pin.sym} 6020 1030 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 5980 1000 0 0 {name=l247 lab=DB}
C {lab_pin.sym} 6020 1000 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1000 0 0 {name=MU5_32 L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 970 0 0 {name=l249 lab=G5}
C {lab_pin.sym} 6220 1030 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 6180 1000 0 0 {name=l251 lab=DB}
C {lab_pin.sym} 6220 1000 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MUX L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l253 lab=GX}
C {lab_pin.sym} 20 1230 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l255 lab=DB}
C {lab_pin.sym} 20 1200 0 0 {name=l256 lab=VSS}
T {centring unit} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MT0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l257 lab=FIN_T}
C {lab_pin.sym} 20 1530 0 0 {name=l258 lab=G0}
C {lab_pin.sym} -20 1500 0 0 {name=l259 lab=C0}
C {lab_pin.sym} 20 1500 0 0 {name=l260 lab=VSS}
T {steering pair, width scaled with the group so every group node sits alike} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MS0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l261 lab=FIN_S}
C {lab_pin.sym} 220 1530 0 0 {name=l262 lab=G0}
C {lab_pin.sym} 180 1500 0 0 {name=l263 lab=C0B}
C {lab_pin.sym} 220 1500 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l265 lab=FIN_T}
C {lab_pin.sym} 420 1530 0 0 {name=l266 lab=G1}
C {lab_pin.sym} 380 1500 0 0 {name=l267 lab=C1}
C {lab_pin.sym} 420 1500 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l269 lab=FIN_S}
C {lab_pin.sym} 620 1530 0 0 {name=l270 lab=G1}
C {lab_pin.sym} 580 1500 0 0 {name=l271 lab=C1B}
C {lab_pin.sym} 620 1500 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l273 lab=FIN_T}
C {lab_pin.sym} 820 1530 0 0 {name=l274 lab=G2}
C {lab_pin.sym} 780 1500 0 0 {name=l275 lab=C2}
C {lab_pin.sym} 820 1500 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l277 lab=FIN_S}
C {lab_pin.sym} 1020 1530 0 0 {name=l278 lab=G2}
C {lab_pin.sym} 980 1500 0 0 {name=l279 lab=C2B}
C {lab_pin.sym} 1020 1500 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MT3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l281 lab=FIN_T}
C {lab_pin.sym} 1220 1530 0 0 {name=l282 lab=G3}
C {lab_pin.sym} 1180 1500 0 0 {name=l283 lab=C3}
C {lab_pin.sym} 1220 1500 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l285 lab=FIN_S}
C {lab_pin.sym} 1420 1530 0 0 {name=l286 lab=G3}
C {lab_pin.sym} 1380 1500 0 0 {name=l287 lab=C3B}
C {lab_pin.sym} 1420 1500 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MT4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l289 lab=FIN_T}
C {lab_pin.sym} 1620 1530 0 0 {name=l290 lab=G4}
C {lab_pin.sym} 1580 1500 0 0 {name=l291 lab=C4}
C {lab_pin.sym} 1620 1500 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MS4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l293 lab=FIN_S}
C {lab_pin.sym} 1820 1530 0 0 {name=l294 lab=G4}
C {lab_pin.sym} 1780 1500 0 0 {name=l295 lab=C4B}
C {lab_pin.sym} 1820 1500 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MT5 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l297 lab=FIN_T}
C {lab_pin.sym} 2020 1530 0 0 {name=l298 lab=G5}
C {lab_pin.sym} 1980 1500 0 0 {name=l299 lab=C5}
C {lab_pin.sym} 2020 1500 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MS5 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l301 lab=FIN_S}
C {lab_pin.sym} 2220 1530 0 0 {name=l302 lab=G5}
C {lab_pin.sym} 2180 1500 0 0 {name=l303 lab=C5B}
C {lab_pin.sym} 2220 1500 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MXS L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l305 lab=FIN_S}
C {lab_pin.sym} 2420 1530 0 0 {name=l306 lab=GX}
C {lab_pin.sym} 2380 1500 0 0 {name=l307 lab=XU}
C {lab_pin.sym} 2420 1500 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=MXV L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 2620 1530 0 0 {name=l310 lab=GX}
C {lab_pin.sym} 2580 1500 0 0 {name=l311 lab=XUB}
C {lab_pin.sym} 2620 1500 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIPC0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l313 lab=C0B}
C {lab_pin.sym} 20 1770 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l315 lab=C0}
C {lab_pin.sym} 20 1800 0 0 {name=l316 lab=VDD}
T {control inverter} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MINC0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l317 lab=C0B}
C {lab_pin.sym} 20 2030 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l319 lab=C0}
C {lab_pin.sym} 20 2000 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MIPC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l321 lab=C1B}
C {lab_pin.sym} 420 1770 0 0 {name=l322 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l323 lab=C1}
C {lab_pin.sym} 420 1800 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MINC1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l325 lab=C1B}
C {lab_pin.sym} 420 2030 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 380 2000 0 0 {name=l327 lab=C1}
C {lab_pin.sym} 420 2000 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MIPC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l329 lab=C2B}
C {lab_pin.sym} 820 1770 0 0 {name=l330 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l331 lab=C2}
C {lab_pin.sym} 820 1800 0 0 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MINC2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l333 lab=C2B}
C {lab_pin.sym} 820 2030 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 780 2000 0 0 {name=l335 lab=C2}
C {lab_pin.sym} 820 2000 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MIPC3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l337 lab=C3B}
C {lab_pin.sym} 1220 1770 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l339 lab=C3}
C {lab_pin.sym} 1220 1800 0 0 {name=l340 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MINC3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l341 lab=C3B}
C {lab_pin.sym} 1220 2030 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 1180 2000 0 0 {name=l343 lab=C3}
C {lab_pin.sym} 1220 2000 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MIPC4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l345 lab=C4B}
C {lab_pin.sym} 1620 1770 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l347 lab=C4}
C {lab_pin.sym} 1620 1800 0 0 {name=l348 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=MINC4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l349 lab=C4B}
C {lab_pin.sym} 1620 2030 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=l351 lab=C4}
C {lab_pin.sym} 1620 2000 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MIPC5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 0 {name=l353 lab=C5B}
C {lab_pin.sym} 2020 1770 0 0 {name=l354 lab=VDD}
C {lab_pin.sym} 1980 1800 0 0 {name=l355 lab=C5}
C {lab_pin.sym} 2020 1800 0 0 {name=l356 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MINC5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l357 lab=C5B}
C {lab_pin.sym} 2020 2030 0 0 {name=l358 lab=VSS}
C {lab_pin.sym} 1980 2000 0 0 {name=l359 lab=C5}
C {lab_pin.sym} 2020 2000 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MIPXU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 0 {name=l361 lab=XUB}
C {lab_pin.sym} 2420 1770 0 0 {name=l362 lab=VDD}
C {lab_pin.sym} 2380 1800 0 0 {name=l363 lab=XU}
C {lab_pin.sym} 2420 1800 0 0 {name=l364 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MINXU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l365 lab=XUB}
C {lab_pin.sym} 2420 2030 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 2380 2000 0 0 {name=l367 lab=XU}
C {lab_pin.sym} 2420 2000 0 0 {name=l368 lab=VSS}
