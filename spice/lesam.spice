* lesam top level

.subckt lesam VDD VSS CLK EN RST_N TRIM_START READ_START STRESS_EN
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CODE_OUT5 DONE
+ DRIFT0 DRIFT1 DRIFT2 DRIFT3 DRIFT4 DRIFT5 DRIFT6 READ_DONE RANGE VOUT VREP

* clock phases and reference
xphase VDD VSS CLK EN P1 P1B P2 P2B lesam_nonoverlap
xscr A B P1 P2 VSS lesam_screq
xbias VDD VSS EN A B NB PB DB lesam_bias

* extractors, trim and filters
xcore VDD VSS NB PB CORE_EN_A SENSE_ON_A OUT_S OUT_T lesam_core
xdac VDD VSS DB C0_A C1_A C2_A C3_A C4_A C5_A XU_A FIN_S FIN_T lesam_trimdac
xseg VDD VSS DB RD_A FIN_S lesam_readseg
xlpfs OUT_S FIN_S VOUT VSS lesam_lpf
xlpft OUT_T FIN_T VREP VSS lesam_lpf

* search
xcmp VDD VSS CMP_CLK_A VOUT VREP CMP lesam_strongarm
xctrl VDD VSS CLK EN RST_N TRIM_START READ_START STRESS_EN CMP
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5
+ CORE_EN_A SENSE_ON_A C0_A C1_A C2_A C3_A C4_A C5_A XU_A RD_A CMP_CLK_A
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CODE_OUT5 DONE
+ DRIFT0 DRIFT1 DRIFT2 DRIFT3 DRIFT4 DRIFT5 DRIFT6 READ_DONE RANGE lesam_ctrl

* estimated wire loads, 0.2 fF/um of minimum metal 2
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_a A VSS 5f
cw_b B VSS 5f
cw_nb NB VSS 30f
cw_pb PB VSS 30f
cw_db DB VSS 20f
cw_outs OUT_S VSS 20f
cw_outt OUT_T VSS 20f
cw_fins FIN_S VSS 30f
cw_fint FIN_T VSS 30f
cw_vout VOUT VSS 30f
cw_vrep VREP VSS 30f
cw_cmp CMP VSS 10f
cw_cmpclk CMP_CLK_A VSS 20f
cw_coreen CORE_EN_A VSS 30f
cw_senseon SENSE_ON_A VSS 30f
cw_c0 C0_A VSS 40f
cw_c1 C1_A VSS 40f
cw_c2 C2_A VSS 40f
cw_c3 C3_A VSS 40f
cw_c4 C4_A VSS 40f
cw_c5 C5_A VSS 40f
cw_xu XU_A VSS 40f
cw_rd RD_A VSS 30f
.ends lesam
