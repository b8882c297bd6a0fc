v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -520 0 0 {name=p5 lab=P1}
C {opin.sym} -400 -500 0 0 {name=p6 lab=P1B}
C {opin.sym} -400 -480 0 0 {name=p7 lab=P2}
C {opin.sym} -400 -460 0 0 {name=p8 lab=P2B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {enable inverter, minimum} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {clock input inverters} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=CKD}
C {lab_pin.sym} 1300 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=CKD}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=S1a}
C {lab_pin.sym} 1940 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VDD}
T {nor1: three pfets in series, 3x width} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=S1b}
C {lab_pin.sym} 2260 -30 0 0 {name=l30 lab=S1a}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=X1}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=S1b}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 340 290 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 300 260 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 660 290 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 660 260 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=X1}
C {lab_pin.sym} 980 290 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 940 260 0 0 {name=l47 lab=P2}
C {lab_pin.sym} 980 260 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 1280 290 0 0 {name=l50 lab=D1}
C {lab_pin.sym} 1260 260 0 0 {name=l51 lab=VSS}
T {about 100k with the cap sets the 6.5 to 9 ns gap} 1320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=C1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l52 lab=D1}
C {lab_pin.sym} 1600 290 0 0 {name=l53 lab=VSS}
T {about 50 fF} 1640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 260 0 0 {name=M16 L=0.5 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l54 lab=P1B}
C {lab_pin.sym} 1940 230 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1900 260 0 0 {name=l56 lab=D1}
C {lab_pin.sym} 1940 260 0 0 {name=l57 lab=VDD}
T {lvt pull-up keeps the trip point a fixed fraction of VDD over corners, long channels limit crowbar} 1960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 260 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l58 lab=P1B}
C {lab_pin.sym} 2260 290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2220 260 0 0 {name=l60 lab=D1}
C {lab_pin.sym} 2260 260 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=P1B}
C {lab_pin.sym} 20 520 0 0 {name=l65 lab=VDD}
T {output driver} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 340 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 300 520 0 0 {name=l68 lab=P1B}
C {lab_pin.sym} 340 520 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=M30 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l70 lab=S2a}
C {lab_pin.sym} 660 490 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 620 520 0 0 {name=l72 lab=CKD}
C {lab_pin.sym} 660 520 0 0 {name=l73 lab=VDD}
T {nor2: three pfets in series, 3x width} 680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l74 lab=S2b}
C {lab_pin.sym} 980 490 0 0 {name=l75 lab=S2a}
C {lab_pin.sym} 940 520 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 980 520 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l78 lab=X2}
C {lab_pin.sym} 1300 490 0 0 {name=l79 lab=S2b}
C {lab_pin.sym} 1260 520 0 0 {name=l80 lab=P1}
C {lab_pin.sym} 1300 520 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l82 lab=X2}
C {lab_pin.sym} 1620 550 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l84 lab=CKD}
C {lab_pin.sym} 1620 520 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l86 lab=X2}
C {lab_pin.sym} 1940 550 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1900 520 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 1940 520 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l90 lab=X2}
C {lab_pin.sym} 2260 550 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 520 0 0 {name=l92 lab=P1}
C {lab_pin.sym} 2260 520 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l94 lab=X2}
C {lab_pin.sym} 0 810 0 0 {name=l95 lab=D2}
C {lab_pin.sym} -20 780 0 0 {name=l96 lab=VSS}
T {about 100k with the cap sets the 6.5 to 9 ns gap} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 780 0 0 {name=C2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l97 lab=D2}
C {lab_pin.sym} 320 810 0 0 {name=l98 lab=VSS}
T {about 50 fF} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 780 0 0 {name=M36 L=0.5 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l99 lab=P2B}
C {lab_pin.sym} 660 750 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 620 780 0 0 {name=l101 lab=D2}
C {lab_pin.sym} 660 780 0 0 {name=l102 lab=VDD}
T {lvt pull-up keeps the trip point a fixed fraction of VDD over corners, long channels limit crowbar} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l103 lab=P2B}
C {lab_pin.sym} 980 810 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 940 780 0 0 {name=l105 lab=D2}
C {lab_pin.sym} 980 780 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=M38 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l107 lab=P2}
C {lab_pin.sym} 1300 750 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l109 lab=P2B}
C {lab_pin.sym} 1300 780 0 0 {name=l110 lab=VDD}
T {output driver} 1320 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l111 lab=P2}
C {lab_pin.sym} 1620 810 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l113 lab=P2B}
C {lab_pin.sym} 1620 780 0 0 {name=l114 lab=VSS}
