v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=P1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=P2}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {twin switches, equal so their injected charge cancels} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=B}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=T}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=P2}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {L 0.5 keeps off leakage under 1% of I0 at fast} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=T}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=VSS}
T {50 fF, 1/(2 MHz C) = 10 MOhm} 680 -60 0 0 0.2 0.2 {}
