v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -2000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -1980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -1960 0 0 {name=p3 lab=SEL}
C {iopin.sym} -1000 -1940 0 0 {name=p4 lab=OUT_S}
C {iopin.sym} -1000 -1920 0 0 {name=p5 lab=OUT_T}
C {iopin.sym} -1000 -1900 0 0 {name=p6 lab=DS}
C {iopin.sym} -1000 -1880 0 0 {name=p7 lab=DT}
C {iopin.sym} -1000 -1860 0 0 {name=p8 lab=LS}
C {iopin.sym} -1000 -1840 0 0 {name=p9 lab=LT}
C {ipin.sym} -1000 -1820 0 0 {name=p10 lab=NB}
C {ipin.sym} -1000 -1800 0 0 {name=p11 lab=PB}
C {opin.sym} -1000 -1780 0 0 {name=p12 lab=NBS}
C {opin.sym} -1000 -1760 0 0 {name=p13 lab=PBS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RTS W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUT_S}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=FIN_S}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {trim resistor, 33k, drawn as RT of lesam_lpf} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RTT W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l4 lab=OUT_T}
C {lab_pin.sym} 1200 30 0 0 {name=l5 lab=FIN_T}
C {lab_pin.sym} 1180 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MDS1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=DS_MID}
C {lab_pin.sym} 20 270 0 0 {name=l8 lab=FIN_S}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=SELB}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=FIN_S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MDS2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l11 lab=DS}
C {lab_pin.sym} 220 270 0 0 {name=l12 lab=DS_MID}
C {lab_pin.sym} 180 300 0 0 {name=l13 lab=SELB}
C {lab_pin.sym} 220 300 0 0 {name=l14 lab=FIN_S}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MDS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=DS_MID}
C {lab_pin.sym} 420 330 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=SELB}
C {lab_pin.sym} 420 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MLS1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=LS_MID}
C {lab_pin.sym} 20 570 0 0 {name=l20 lab=FIN_S}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=SELB}
C {lab_pin.sym} 20 600 0 0 {name=l22 lab=FIN_S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MLS2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l23 lab=LS}
C {lab_pin.sym} 220 570 0 0 {name=l24 lab=LS_MID}
C {lab_pin.sym} 180 600 0 0 {name=l25 lab=SELB}
C {lab_pin.sym} 220 600 0 0 {name=l26 lab=FIN_S}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MLS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l27 lab=LS_MID}
C {lab_pin.sym} 420 630 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l29 lab=SELB}
C {lab_pin.sym} 420 600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MDT1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l31 lab=DT_MID}
C {lab_pin.sym} 1220 1470 0 0 {name=l32 lab=FIN_T}
C {lab_pin.sym} 1180 1500 0 0 {name=l33 lab=SELB}
C {lab_pin.sym} 1220 1500 0 0 {name=l34 lab=FIN_T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MDT2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l35 lab=DT}
C {lab_pin.sym} 1420 1470 0 0 {name=l36 lab=DT_MID}
C {lab_pin.sym} 1380 1500 0 0 {name=l37 lab=SELB}
C {lab_pin.sym} 1420 1500 0 0 {name=l38 lab=FIN_T}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MDT3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l39 lab=DT_MID}
C {lab_pin.sym} 1620 1530 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1580 1500 0 0 {name=l41 lab=SELB}
C {lab_pin.sym} 1620 1500 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MLT1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l43 lab=LT_MID}
C {lab_pin.sym} 1220 1770 0 0 {name=l44 lab=FIN_T}
C {lab_pin.sym} 1180 1800 0 0 {name=l45 lab=SELB}
C {lab_pin.sym} 1220 1800 0 0 {name=l46 lab=FIN_T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1800 0 0 {name=MLT2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l47 lab=LT}
C {lab_pin.sym} 1420 1770 0 0 {name=l48 lab=LT_MID}
C {lab_pin.sym} 1380 1800 0 0 {name=l49 lab=SELB}
C {lab_pin.sym} 1420 1800 0 0 {name=l50 lab=FIN_T}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MLT3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l51 lab=LT_MID}
C {lab_pin.sym} 1620 1830 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l53 lab=SELB}
C {lab_pin.sym} 1620 1800 0 0 {name=l54 lab=VSS}
T {T switch, on while SEL is high. The DS and LS switches are alike, and DT and LT mirror them} 40 230 0 0 0.2 0.2 {}
T {8/2 lvt, well on FIN so that VDD does not enter. With the 4/0.35 it gives 21k, or 43 mV at 2.3 uA, at ss, 1.62 V, 0 C and FIN 0.91 V} 520 260 0 0 0.2 0.2 {}
T {off, it leaks 1.2 nA from FIN to VSS at ff, 1.98 V, 70 C (4.8 nA for a whole unselected site)} 520 280 0 0 0.2 0.2 {}
T {4/0.35 lvt, gate 1 V above the shared node when off, 0.06 pA into it at ff, 70 C against 1 nA for a lone 8/2} 520 300 0 0 0.2 0.2 {}
T {0.42/1 holds the middle at VSS when off} 520 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MINVP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l55 lab=SELB}
C {lab_pin.sym} 20 2070 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l57 lab=SEL}
C {lab_pin.sym} 20 2100 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MINVN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l59 lab=SELB}
C {lab_pin.sym} 20 2330 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -20 2300 0 0 {name=l61 lab=SEL}
C {lab_pin.sym} 20 2300 0 0 {name=l62 lab=VSS}
T {SEL inverter with long gates against leakage, its edges are not timed} 40 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MNB1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l63 lab=NBS}
C {lab_pin.sym} 20 2630 0 0 {name=l64 lab=NB}
C {lab_pin.sym} -20 2600 0 0 {name=l65 lab=SEL}
C {lab_pin.sym} 20 2600 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MNB2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l67 lab=NBS}
C {lab_pin.sym} 220 2630 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 180 2600 0 0 {name=l69 lab=SELB}
C {lab_pin.sym} 220 2600 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MPB1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 20 2930 0 0 {name=l72 lab=PBS}
C {lab_pin.sym} -20 2900 0 0 {name=l73 lab=SELB}
C {lab_pin.sym} 20 2900 0 0 {name=l74 lab=PBS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2900 0 0 {name=MPB2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 220 2930 0 0 {name=l76 lab=PBS}
C {lab_pin.sym} 180 2900 0 0 {name=l77 lab=SEL}
C {lab_pin.sym} 220 2900 0 0 {name=l78 lab=VDD}
T {bias switches: an unselected core gets NB at VSS and PB at VDD, as in the one-site stress mode. The core's gates load NBS with 0.30 pF and PBS with 1.4 to 1.6 pF} 40 2480 0 0 0.2 0.2 {}
T {NB pass 0.42/1: 11 ns with 0.3 pF at ss, 1.62 V, 0 C; off, 2.0 pA from NB at ff, 1.98 V, 70 C} 520 2560 0 0 0.2 0.2 {}
T {hold 0.42/1: NBS within 0.02 uV of VSS; off, 3.1 pA from a selected NB at ff, 70 C} 520 2580 0 0 0.2 0.2 {}
T {one selected and three unselected sites take 8.9 pA from the 100 nA NB diode at ff, 70 C, and move NB by 4.5 uV} 520 2600 0 0 0.2 0.2 {}
T {PB pass 4/0.35, well on PBS: no body effect while on, well at VDD while off. 113 ns with 1.6 pF at ss, 1.62 V, 0 C, where PB is 0.97 V, and 285 ns with |Vth| 60 mV higher. 1/0.5 gave 380 ns} 520 2860 0 0 0.2 0.2 {}
T {regular Vt, since a 1/1 lvt pass already leaks 1.8 nA into PB when off at ff, 70 C; this one stays under 0.7 pA} 520 2880 0 0 0.2 0.2 {}
T {hold 0.42/1: PBS within 0.04 uV of VDD; off, under 0.7 pA into a selected PB} 520 2900 0 0 0.2 0.2 {}
