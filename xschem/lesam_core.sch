v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -2000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -1980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -1960 0 0 {name=p3 lab=NB}
C {ipin.sym} -1000 -1940 0 0 {name=p4 lab=PB}
C {ipin.sym} -1000 -1920 0 0 {name=p5 lab=CORE_EN}
C {ipin.sym} -1000 -1900 0 0 {name=p6 lab=SENSE_ON}
C {opin.sym} -1000 -1880 0 0 {name=p7 lab=OUT_S}
C {opin.sym} -1000 -1860 0 0 {name=p8 lab=OUT_T}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=Y_S}
C {lab_pin.sym} 260 -30 0 0 {name=l6 lab=OUT_S}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=GATE_S}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=OUT_S}
T {follower finger 2/2, well on its own source} 280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=Y_T}
C {lab_pin.sym} 500 -30 0 0 {name=l10 lab=OUT_T}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=GATE_T}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=OUT_T}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=Y_T}
C {lab_pin.sym} 740 -30 0 0 {name=l14 lab=OUT_T}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=GATE_T}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=OUT_T}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MS2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=Y_S}
C {lab_pin.sym} 980 -30 0 0 {name=l18 lab=OUT_S}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=GATE_S}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=OUT_S}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MD2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
T {row order MD1 MS1 MT1 MT2 MS2 MD2: sense outer, twin inner (A-BB-A), dummy wells on VDD} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBS L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=Y_S}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
T {I_B, one NB unit 4/8} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3S L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=OUT_S}
C {lab_pin.sym} 320 430 0 0 {name=l30 lab=FOOT_S}
C {lab_pin.sym} 280 400 0 0 {name=l31 lab=Y_S}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=VSS}
T {shunt 4/1, weak inversion over 0.3 to 1.5 uA so Y stays near 0.6 V} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MFS L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l33 lab=FOOT_S}
C {lab_pin.sym} 320 730 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 280 700 0 0 {name=l35 lab=CORE_EN}
C {lab_pin.sym} 320 700 0 0 {name=l36 lab=VSS}
T {footer, cuts M3 in stress} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPS1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l37 lab=OUT_S}
C {lab_pin.sym} 20 970 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 20 1000 0 0 {name=l40 lab=VDD}
T {I_P = 3.2 uA, eight PB units 8/4 lvt, so M3 keeps 0.2 uA at the code ends with 32 more DAC units} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPS2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l41 lab=OUT_S}
C {lab_pin.sym} 220 970 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 220 1000 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPS3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l45 lab=OUT_S}
C {lab_pin.sym} 420 970 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 420 1000 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MPS4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l49 lab=OUT_S}
C {lab_pin.sym} 620 970 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 620 1000 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MPS5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l53 lab=OUT_S}
C {lab_pin.sym} 820 970 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 820 1000 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MPS6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l57 lab=OUT_S}
C {lab_pin.sym} 1020 970 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 1020 1000 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPS7 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l61 lab=OUT_S}
C {lab_pin.sym} 1220 970 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l63 lab=PB}
C {lab_pin.sym} 1220 1000 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MPS8 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l65 lab=OUT_S}
C {lab_pin.sym} 1420 970 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l67 lab=PB}
C {lab_pin.sym} 1420 1000 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MROS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l69 lab=OUT_S}
C {lab_pin.sym} 20 1270 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l71 lab=CORE_EN}
C {lab_pin.sym} 20 1300 0 0 {name=l72 lab=VDD}
T {reset switches 1/0.5, on while CORE_EN is low} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MRYS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l73 lab=Y_S}
C {lab_pin.sym} 320 1270 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l75 lab=CORE_EN}
C {lab_pin.sym} 320 1300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CCS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l77 lab=Y_S}
C {lab_pin.sym} 600 430 0 0 {name=l78 lab=VSS}
T {200 fF sets the dominant pole at Y, margin 67 deg or more} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MBT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l79 lab=Y_T}
C {lab_pin.sym} 2020 430 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l81 lab=NB}
C {lab_pin.sym} 2020 400 0 0 {name=l82 lab=VSS}
T {I_B, one NB unit 4/8} 2040 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M3T L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l83 lab=OUT_T}
C {lab_pin.sym} 2320 430 0 0 {name=l84 lab=FOOT_T}
C {lab_pin.sym} 2280 400 0 0 {name=l85 lab=Y_T}
C {lab_pin.sym} 2320 400 0 0 {name=l86 lab=VSS}
T {shunt 4/1, weak inversion over 0.3 to 1.5 uA so Y stays near 0.6 V} 2340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MFT L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 670 0 0 {name=l87 lab=FOOT_T}
C {lab_pin.sym} 2320 730 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2280 700 0 0 {name=l89 lab=CORE_EN}
C {lab_pin.sym} 2320 700 0 0 {name=l90 lab=VSS}
T {footer, cuts M3 in stress} 2340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MPT1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l91 lab=OUT_T}
C {lab_pin.sym} 2020 970 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l93 lab=PB}
C {lab_pin.sym} 2020 1000 0 0 {name=l94 lab=VDD}
T {I_P = 3.2 uA, eight PB units 8/4 lvt, so M3 keeps 0.2 uA at the code ends with 32 more DAC units} 2040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=MPT2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 0 {name=l95 lab=OUT_T}
C {lab_pin.sym} 2220 970 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 2180 1000 0 0 {name=l97 lab=PB}
C {lab_pin.sym} 2220 1000 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1000 0 0 {name=MPT3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 0 {name=l99 lab=OUT_T}
C {lab_pin.sym} 2420 970 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2380 1000 0 0 {name=l101 lab=PB}
C {lab_pin.sym} 2420 1000 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1000 0 0 {name=MPT4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 0 {name=l103 lab=OUT_T}
C {lab_pin.sym} 2620 970 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 2580 1000 0 0 {name=l105 lab=PB}
C {lab_pin.sym} 2620 1000 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1000 0 0 {name=MPT5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 0 {name=l107 lab=OUT_T}
C {lab_pin.sym} 2820 970 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 2780 1000 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 2820 1000 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1000 0 0 {name=MPT6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1030 0 0 {name=l111 lab=OUT_T}
C {lab_pin.sym} 3020 970 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 2980 1000 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 3020 1000 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1000 0 0 {name=MPT7 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1030 0 0 {name=l115 lab=OUT_T}
C {lab_pin.sym} 3220 970 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 3180 1000 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 3220 1000 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1000 0 0 {name=MPT8 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 1030 0 0 {name=l119 lab=OUT_T}
C {lab_pin.sym} 3420 970 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 3380 1000 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 3420 1000 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MROT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l123 lab=OUT_T}
C {lab_pin.sym} 2020 1270 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1980 1300 0 0 {name=l125 lab=CORE_EN}
C {lab_pin.sym} 2020 1300 0 0 {name=l126 lab=VDD}
T {reset switches 1/0.5, on while CORE_EN is low} 2040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1300 0 0 {name=MRYT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1330 0 0 {name=l127 lab=Y_T}
C {lab_pin.sym} 2320 1270 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 2280 1300 0 0 {name=l129 lab=CORE_EN}
C {lab_pin.sym} 2320 1300 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CCT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l131 lab=Y_T}
C {lab_pin.sym} 2600 430 0 0 {name=l132 lab=VSS}
T {200 fF sets the dominant pole at Y, margin 67 deg or more} 2640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MGPS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l133 lab=GATE_S}
C {lab_pin.sym} 20 1570 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l135 lab=SENSE_ON}
C {lab_pin.sym} 20 1600 0 0 {name=l136 lab=VDD}
T {gate driver from SENSE_ON} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MGNS L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l137 lab=GATE_S}
C {lab_pin.sym} 20 1830 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l139 lab=SENSE_ON}
C {lab_pin.sym} 20 1800 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MGPT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 0 {name=l141 lab=GATE_T}
C {lab_pin.sym} 2020 1570 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l143 lab=CORE_EN}
C {lab_pin.sym} 2020 1600 0 0 {name=l144 lab=VDD}
T {gate driver from CORE_EN} 2040 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MGNT L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l145 lab=GATE_T}
C {lab_pin.sym} 2020 1830 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1980 1800 0 0 {name=l147 lab=CORE_EN}
C {lab_pin.sym} 2020 1800 0 0 {name=l148 lab=VSS}
