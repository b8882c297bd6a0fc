* sense and twin followers for the aging-shift tests
.subckt lesam_core VDD VSS NB PB CORE_EN SENSE_ON OUT_S OUT_T
xms1 VSS VSS OUT_S OUT_S sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xms2 VSS VSS OUT_S OUT_S sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmt1 VSS VSS OUT_T OUT_T sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmt2 VSS VSS OUT_T OUT_T sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xstress OUT_S CORE_EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xsource OUT_S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
.ends lesam_core
