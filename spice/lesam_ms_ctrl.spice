* lesam_ms_ctrl in d_cosim (icarus)

.subckt lesam_ms_ctrl VDD VSS CLK EN RST_N TRIM_START READ_START STRESS_EN AUTO SITE0 SITE1 CMP
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5
+ CORE_EN0 CORE_EN1 CORE_EN2 CORE_EN3 SENSE_ON0 SENSE_ON1 SENSE_ON2 SENSE_ON3
+ SEL0 SEL1 SEL2 SEL3 C0 C1 C2 C3 C4 C5 XU RD CMP_CLK
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CODE_OUT5 DONE
+ DRIFT0 DRIFT1 DRIFT2 DRIFT3 DRIFT4 DRIFT5 DRIFT6 READ_DONE RANGE SITE_OUT0 SITE_OUT1

* input bridges
* one threshold at half the supply: a gap between in_low and in_high gives an
* unknown mid-edge, which the logic counts as a second clock edge
ainput [%vd(CLK VSS) %vd(EN VSS) %vd(RST_N VSS) %vd(TRIM_START VSS) %vd(READ_START VSS)
+ %vd(STRESS_EN VSS) %vd(AUTO VSS) %vd(SITE1 VSS) %vd(SITE0 VSS) %vd(CMP VSS)
+ %vd(CODE_IN5 VSS) %vd(CODE_IN4 VSS) %vd(CODE_IN3 VSS) %vd(CODE_IN2 VSS) %vd(CODE_IN1 VSS) %vd(CODE_IN0 VSS)]
+ [d_clk d_en d_rst_n d_trim_start d_read_start d_stress_en d_auto d_site1 d_site0 d_cmp
+ d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0] lesam_ms_ctrl_input
.model lesam_ms_ctrl_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* logic
* msb first in each list; the outputs fill the wrapper's two vectors in turn, site lines first
alogic [d_clk d_en d_rst_n d_trim_start d_read_start d_stress_en d_auto d_site1 d_site0 d_cmp
+ d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0]
+ [d_core_en3 d_core_en2 d_core_en1 d_core_en0 d_sense_on3 d_sense_on2 d_sense_on1 d_sense_on0
+ d_sel3 d_sel2 d_sel1 d_sel0 d_xu d_rd d_cmp_clk d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_code_out5 d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0
+ d_drift6 d_drift5 d_drift4 d_drift3 d_drift2 d_drift1 d_drift0 d_read_done d_range
+ d_site_out1 d_site_out0] lesam_ms_ctrl_logic
.model lesam_ms_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/lesam_ms_ctrl.vvp"]

* output bridges
* 2 ns ramps keep the time step up; the buffers behind them set the real edges of every line
* into an analog block, and the host pins, which no block reads, take the ramps themselves
aoutput [d_core_en3 d_core_en2 d_core_en1 d_core_en0 d_sense_on3 d_sense_on2 d_sense_on1 d_sense_on0
+ d_sel3 d_sel2 d_sel1 d_sel0 d_xu d_rd d_cmp_clk d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_code_out5 d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0
+ d_drift6 d_drift5 d_drift4 d_drift3 d_drift2 d_drift1 d_drift0 d_read_done d_range
+ d_site_out1 d_site_out0]
+ [core_en3_l core_en2_l core_en1_l core_en0_l sense_on3_l sense_on2_l sense_on1_l sense_on0_l
+ sel3_l sel2_l sel1_l sel0_l xu_l rd_l cmp_clk_l DONE c5_l c4_l c3_l c2_l c1_l c0_l
+ CODE_OUT5 CODE_OUT4 CODE_OUT3 CODE_OUT2 CODE_OUT1 CODE_OUT0
+ DRIFT6 DRIFT5 DRIFT4 DRIFT3 DRIFT2 DRIFT1 DRIFT0 READ_DONE RANGE
+ SITE_OUT1 SITE_OUT0] lesam_ms_ctrl_output
.model lesam_ms_ctrl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* output buffers
xcore_en0 core_en0_l VSS VSS VDD VDD CORE_EN0 sky130_fd_sc_hd__buf_2
xcore_en1 core_en1_l VSS VSS VDD VDD CORE_EN1 sky130_fd_sc_hd__buf_2
xcore_en2 core_en2_l VSS VSS VDD VDD CORE_EN2 sky130_fd_sc_hd__buf_2
xcore_en3 core_en3_l VSS VSS VDD VDD CORE_EN3 sky130_fd_sc_hd__buf_2
xsense_on0 sense_on0_l VSS VSS VDD VDD SENSE_ON0 sky130_fd_sc_hd__buf_2
xsense_on1 sense_on1_l VSS VSS VDD VDD SENSE_ON1 sky130_fd_sc_hd__buf_2
xsense_on2 sense_on2_l VSS VSS VDD VDD SENSE_ON2 sky130_fd_sc_hd__buf_2
xsense_on3 sense_on3_l VSS VSS VDD VDD SENSE_ON3 sky130_fd_sc_hd__buf_2
xsel0 sel0_l VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
xsel1 sel1_l VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
xsel2 sel2_l VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
xsel3 sel3_l VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
xxu xu_l VSS VSS VDD VDD XU sky130_fd_sc_hd__buf_2
xrd rd_l VSS VSS VDD VDD RD sky130_fd_sc_hd__buf_2
xcmp_clk cmp_clk_l VSS VSS VDD VDD CMP_CLK sky130_fd_sc_hd__buf_2
xc0 c0_l VSS VSS VDD VDD C0 sky130_fd_sc_hd__buf_2
xc1 c1_l VSS VSS VDD VDD C1 sky130_fd_sc_hd__buf_2
xc2 c2_l VSS VSS VDD VDD C2 sky130_fd_sc_hd__buf_2
xc3 c3_l VSS VSS VDD VDD C3 sky130_fd_sc_hd__buf_2
xc4 c4_l VSS VSS VDD VDD C4 sky130_fd_sc_hd__buf_2
xc5 c5_l VSS VSS VDD VDD C5 sky130_fd_sc_hd__buf_2

.ends lesam_ms_ctrl
