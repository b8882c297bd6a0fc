v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -2000 0 0 {name=p1 lab=IN}
C {iopin.sym} -1000 -1980 0 0 {name=p2 lab=FIN}
C {opin.sym} -1000 -1960 0 0 {name=p3 lab=OUT}
C {iopin.sym} -1000 -1940 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=FIN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {trim resistor, 33k} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=FIN}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
T {ladder stage, 90k} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=N1}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=N2}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=0.35 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=N2}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=C1 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=N1}
C {lab_pin.sym} 220 300 0 0 {name=l16 lab=VSS}
T {mos cap about 2p, inverted at 0.9 V} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=C2 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 420 330 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=N2}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=C3 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 620 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=VSS}
