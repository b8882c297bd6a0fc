* lesam_ms_ctrl alone as kit gates, pins driven as in harness_ms.spice; its lines into the analog
* blocks carry their wire loads and about 20 fF of gates each, the comparator idles low

vclk clk_src 0 pulse(0 {vdd} {t_clk/4} {t_edge} {t_edge} {t_clk/2-t_edge} {t_clk})
vcmp cmp_src 0 0

rclk clk_src clk 1k
ren en_src en 1k
rrst rst_src rst_n 1k
rtrim trim_src trim_start 1k
rread read_src read_start 1k
rstress stress_src stress_en 1k
rauto auto_src auto 1k
rsite0 site0_src site0 1k
rsite1 site1_src site1 1k
rcmp cmp_src cmp 1k
rcin0 cin0_src code_in0 1k
rcin1 cin1_src code_in1 1k
rcin2 cin2_src code_in2 1k
rcin3 cin3_src code_in3 1k
rcin4 cin4_src code_in4 1k
rcin5 cin5_src code_in5 1k

xlogic vdd 0 clk en rst_n trim_start read_start stress_en auto site0 site1 cmp
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ core_en0 core_en1 core_en2 core_en3 sense_on0 sense_on1 sense_on2 sense_on3 sel0 sel1 sel2 sel3
+ c0 c1 c2 c3 c4 c5 xu rd cmp_clk
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done
+ drift0 drift1 drift2 drift3 drift4 drift5 drift6 read_done range site_out0 site_out1 lesam_ms_ctrl

ccore_en0 core_en0 0 50f
ccore_en1 core_en1 0 50f
ccore_en2 core_en2 0 50f
ccore_en3 core_en3 0 50f
csense_on0 sense_on0 0 50f
csense_on1 sense_on1 0 50f
csense_on2 sense_on2 0 50f
csense_on3 sense_on3 0 50f
csel0 sel0 0 50f
csel1 sel1 0 50f
csel2 sel2 0 50f
csel3 sel3 0 50f
cc0 c0 0 60f
cc1 c1 0 60f
cc2 c2 0 60f
cc3 c3 0 60f
cc4 c4 0 60f
cc5 c5 0 60f
cxu xu 0 60f
crd rd 0 50f
ccmp_clk cmp_clk 0 50f
ccout0 code_out0 0 0.5p
ccout1 code_out1 0 0.5p
ccout2 code_out2 0 0.5p
ccout3 code_out3 0 0.5p
ccout4 code_out4 0 0.5p
ccout5 code_out5 0 0.5p
cdone done 0 0.5p
cdrift0 drift0 0 0.5p
cdrift1 drift1 0 0.5p
cdrift2 drift2 0 0.5p
cdrift3 drift3 0 0.5p
cdrift4 drift4 0 0.5p
cdrift5 drift5 0 0.5p
cdrift6 drift6 0 0.5p
creaddone read_done 0 0.5p
crange range 0 0.5p
csiteout0 site_out0 0 0.5p
csiteout1 site_out1 0 0.5p
