* lesam_ms pins driven through 1 kOhm with 2 ns edges, outputs loaded; the bench writes the
* sources of every pin but CLK

vclk clk_src 0 pulse(0 {vdd} {t_clk/4} {t_edge} {t_edge} {t_clk/2-t_edge} {t_clk})

rclk clk_src clk 1k
ren en_src en 1k
rrst rst_src rst_n 1k
rtrim trim_src trim_start 1k
rread read_src read_start 1k
rstress stress_src stress_en 1k
rauto auto_src auto 1k
rsite0 site0_src site0 1k
rsite1 site1_src site1 1k
rcin0 cin0_src code_in0 1k
rcin1 cin1_src code_in1 1k
rcin2 cin2_src code_in2 1k
rcin3 cin3_src code_in3 1k
rcin4 cin4_src code_in4 1k
rcin5 cin5_src code_in5 1k

xdut vdd 0 clk en rst_n trim_start read_start stress_en auto site0 site1
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done
+ drift0 drift1 drift2 drift3 drift4 drift5 drift6 read_done range site_out0 site_out1 vout vrep lesam_ms

* adc input and pad loads
cvout vout 0 1p
cvrep vrep 0 1p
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
