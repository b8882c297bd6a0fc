* one level above the core, as the top level places it
.subckt lesam VDD VSS OUT_S OUT_T
xcore VDD VSS VSS VDD VDD VDD OUT_S OUT_T lesam_core
.ends lesam
