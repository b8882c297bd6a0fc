v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -2000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -1980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -1960 0 0 {name=p3 lab=DB}
C {ipin.sym} -1000 -1940 0 0 {name=p4 lab=RD}
C {iopin.sym} -1000 -1920 0 0 {name=p5 lab=FIN_S}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=12 W=3 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=GR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {32 DB units as in the trim DAC's group 5, so the segment is 16 steps wherever the step goes} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRS L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=FIN_S}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=RD}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=GR}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {steering pair sized as group 5's, so GR sits where G5 does} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MRV L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=RDB}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=GR}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
T {idle to VDD, so DB carries the same load in and out of a reading} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MIPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l13 lab=RDB}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=RD}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l16 lab=VDD}
T {control inverter} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MINR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=RDB}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=RD}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=VSS}
