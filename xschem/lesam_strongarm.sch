v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=INN}
C {opin.sym} -600 -300 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, 80 um2 each for 0.53 mV sigma, W/L 20 for gm/I} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch nfets, 8 um2} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M5 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt latch, 12 um2, regenerates at 1.62 V and 0 C, about 0.15 mV at the input} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M6 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=M7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak tail: slow integration for gain before the latch} 190 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reset switches} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {buffers, equal loads on OUTA and OUTB} 1840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR SR latch} 2440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -100 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver} 3640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock buffer: resets end, then the equalizers, then the tail turns on} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M27 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M31 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M35 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M38 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {equalizers cancel the reset switches' mismatched charge} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M39 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=XA}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=XB}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=OUTA}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=XA}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=OUTB}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=OUTA}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l17 lab=OUTA}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 20 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 320 -270 0 0 {name=l21 lab=OUTB}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=OUTA}
C {lab_pin.sym} 320 -330 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 170 270 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 130 300 0 0 {name=l26 lab=CKT}
C {lab_pin.sym} 170 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 170 300 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 620 -270 0 0 {name=l29 lab=OUTA}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=CKR}
C {lab_pin.sym} 620 -330 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 920 -270 0 0 {name=l33 lab=OUTB}
C {lab_pin.sym} 880 -300 0 0 {name=l34 lab=CKR}
C {lab_pin.sym} 920 -330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 920 -300 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 -270 0 0 {name=l37 lab=XA}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=CKR}
C {lab_pin.sym} 1220 -330 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1520 -270 0 0 {name=l41 lab=XB}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 lab=CKR}
C {lab_pin.sym} 1520 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 -300 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1820 -270 0 0 {name=l45 lab=SA}
C {lab_pin.sym} 1780 -300 0 0 {name=l46 lab=OUTA}
C {lab_pin.sym} 1820 -330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 -300 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1820 -130 0 0 {name=l49 lab=SA}
C {lab_pin.sym} 1780 -100 0 0 {name=l50 lab=OUTA}
C {lab_pin.sym} 1820 -70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2120 -270 0 0 {name=l53 lab=SB}
C {lab_pin.sym} 2080 -300 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 2120 -330 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2120 -300 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 2120 -130 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 2080 -100 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 2120 -70 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2420 -470 0 0 {name=l61 lab=P1}
C {lab_pin.sym} 2380 -500 0 0 {name=l62 lab=SB}
C {lab_pin.sym} 2420 -530 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2420 -500 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 2420 -270 0 0 {name=l65 lab=LQ}
C {lab_pin.sym} 2380 -300 0 0 {name=l66 lab=LQB}
C {lab_pin.sym} 2420 -330 0 0 {name=l67 lab=P1}
C {lab_pin.sym} 2420 -300 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 2420 -130 0 0 {name=l69 lab=LQ}
C {lab_pin.sym} 2380 -100 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 2420 -70 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 -100 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2720 -130 0 0 {name=l73 lab=LQ}
C {lab_pin.sym} 2680 -100 0 0 {name=l74 lab=LQB}
C {lab_pin.sym} 2720 -70 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2720 -100 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 3020 -470 0 0 {name=l77 lab=P2}
C {lab_pin.sym} 2980 -500 0 0 {name=l78 lab=SA}
C {lab_pin.sym} 3020 -530 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 3020 -500 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 3020 -270 0 0 {name=l81 lab=LQB}
C {lab_pin.sym} 2980 -300 0 0 {name=l82 lab=LQ}
C {lab_pin.sym} 3020 -330 0 0 {name=l83 lab=P2}
C {lab_pin.sym} 3020 -300 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 3020 -130 0 0 {name=l85 lab=LQB}
C {lab_pin.sym} 2980 -100 0 0 {name=l86 lab=SA}
C {lab_pin.sym} 3020 -70 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3020 -100 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 3320 -130 0 0 {name=l89 lab=LQB}
C {lab_pin.sym} 3280 -100 0 0 {name=l90 lab=LQ}
C {lab_pin.sym} 3320 -70 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3320 -100 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 3620 -270 0 0 {name=l93 lab=Q}
C {lab_pin.sym} 3580 -300 0 0 {name=l94 lab=LQB}
C {lab_pin.sym} 3620 -330 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 3620 -300 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 3620 -130 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 3580 -100 0 0 {name=l98 lab=LQB}
C {lab_pin.sym} 3620 -70 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 3620 -100 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l101 lab=CKB}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=CLK}
C {lab_pin.sym} 20 570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 20 770 0 0 {name=l105 lab=CKB}
C {lab_pin.sym} -20 800 0 0 {name=l106 lab=CLK}
C {lab_pin.sym} 20 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l109 lab=CKR}
C {lab_pin.sym} 280 600 0 0 {name=l110 lab=CKB}
C {lab_pin.sym} 320 570 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 320 770 0 0 {name=l113 lab=CKR}
C {lab_pin.sym} 280 800 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 320 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 620 630 0 0 {name=l117 lab=CKD}
C {lab_pin.sym} 580 600 0 0 {name=l118 lab=CKR}
C {lab_pin.sym} 620 570 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 620 770 0 0 {name=l121 lab=CKD}
C {lab_pin.sym} 580 800 0 0 {name=l122 lab=CKR}
C {lab_pin.sym} 620 830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 920 630 0 0 {name=l125 lab=CKE}
C {lab_pin.sym} 880 600 0 0 {name=l126 lab=CKD}
C {lab_pin.sym} 920 570 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 920 600 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 920 770 0 0 {name=l129 lab=CKE}
C {lab_pin.sym} 880 800 0 0 {name=l130 lab=CKD}
C {lab_pin.sym} 920 830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1220 630 0 0 {name=l133 lab=CKF}
C {lab_pin.sym} 1180 600 0 0 {name=l134 lab=CKE}
C {lab_pin.sym} 1220 570 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 1220 770 0 0 {name=l137 lab=CKF}
C {lab_pin.sym} 1180 800 0 0 {name=l138 lab=CKE}
C {lab_pin.sym} 1220 830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1520 630 0 0 {name=l141 lab=CKT}
C {lab_pin.sym} 1480 600 0 0 {name=l142 lab=CKF}
C {lab_pin.sym} 1520 570 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 1520 770 0 0 {name=l145 lab=CKT}
C {lab_pin.sym} 1480 800 0 0 {name=l146 lab=CKF}
C {lab_pin.sym} 1520 830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1820 630 0 0 {name=l149 lab=XB}
C {lab_pin.sym} 1780 600 0 0 {name=l150 lab=CKE}
C {lab_pin.sym} 1820 570 0 0 {name=l151 lab=XA}
C {lab_pin.sym} 1820 600 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 2120 630 0 0 {name=l153 lab=OUTB}
C {lab_pin.sym} 2080 600 0 0 {name=l154 lab=CKE}
C {lab_pin.sym} 2120 570 0 0 {name=l155 lab=OUTA}
C {lab_pin.sym} 2120 600 0 0 {name=l156 lab=VDD}
