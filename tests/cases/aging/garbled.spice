* a core cut off in the middle of its netlist
.subckt lesam_core VDD VSS NB PB CORE_EN SENSE_ON OUT_S OUT_T
xms1 y_s VSS OUT_S OUT_S sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1
xms2 y_s VSS
