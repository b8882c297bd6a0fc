* pins of a small site register

.subckt lesam_ms_ctrl VDD VSS CLK RST_N SITE0 SITE1
+ SEL0 SEL1 SITE_OUT0
.ends lesam_ms_ctrl
