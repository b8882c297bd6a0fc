* a core whose followers have their wells on VDD, so no sense finger
.subckt lesam_core VDD VSS NB PB CORE_EN SENSE_ON OUT_S OUT_T
xms1 VSS VSS OUT_S VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmt1 VSS VSS OUT_T OUT_T sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends lesam_core
