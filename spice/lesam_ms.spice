* lesam_ms top level, four sites on one readout

.subckt lesam_ms VDD VSS CLK EN RST_N TRIM_START READ_START STRESS_EN AUTO SITE0 SITE1
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CODE_OUT5 DONE
+ DRIFT0 DRIFT1 DRIFT2 DRIFT3 DRIFT4 DRIFT5 DRIFT6 READ_DONE RANGE SITE_OUT0 SITE_OUT1 VOUT VREP

* clock phases and reference
xphase VDD VSS CLK EN P1 P1B P2 P2B lesam_nonoverlap
xscr A B P1 P2 VSS lesam_screq
xbias VDD VSS EN A B NB PB DB lesam_bias

* sites, each a core and its trim resistors with the switches to the dac and the filters
* an unselected site's core gets no bias, as in the one-site stress mode
xcore0 VDD VSS NB0 PB0 CORE_EN0 SENSE_ON0 OUT_S0 OUT_T0 lesam_core
xcore1 VDD VSS NB1 PB1 CORE_EN1 SENSE_ON1 OUT_S1 OUT_T1 lesam_core
xcore2 VDD VSS NB2 PB2 CORE_EN2 SENSE_ON2 OUT_S2 OUT_T2 lesam_core
xcore3 VDD VSS NB3 PB3 CORE_EN3 SENSE_ON3 OUT_S3 OUT_T3 lesam_core
xsite0 VDD VSS SEL0 OUT_S0 OUT_T0 DS DT LS LT NB PB NB0 PB0 lesam_site
xsite1 VDD VSS SEL1 OUT_S1 OUT_T1 DS DT LS LT NB PB NB1 PB1 lesam_site
xsite2 VDD VSS SEL2 OUT_S2 OUT_T2 DS DT LS LT NB PB NB2 PB2 lesam_site
xsite3 VDD VSS SEL3 OUT_S3 OUT_T3 DS DT LS LT NB PB NB3 PB3 lesam_site

* shared trim and filters
* the ladders' own trim resistor is shorted, since each site brings its pair
xdac VDD VSS DB C0 C1 C2 C3 C4 C5 XU DS DT lesam_trimdac
xseg VDD VSS DB RD DS lesam_readseg
xlpfs LS LS VOUT VSS lesam_lpf
xlpft LT LT VREP VSS lesam_lpf

* search
xcmp VDD VSS CMP_CLK VOUT VREP CMP lesam_strongarm
xctrl VDD VSS CLK EN RST_N TRIM_START READ_START STRESS_EN AUTO SITE0 SITE1 CMP
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5
+ CORE_EN0 CORE_EN1 CORE_EN2 CORE_EN3 SENSE_ON0 SENSE_ON1 SENSE_ON2 SENSE_ON3 SEL0 SEL1 SEL2 SEL3
+ C0 C1 C2 C3 C4 C5 XU RD CMP_CLK
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CODE_OUT5 DONE
+ DRIFT0 DRIFT1 DRIFT2 DRIFT3 DRIFT4 DRIFT5 DRIFT6 READ_DONE RANGE SITE_OUT0 SITE_OUT1 lesam_ms_ctrl

* estimated wire loads, 0.2 fF/um of minimum metal 2
* the shared dac and filter lines run past all four sites
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_a A VSS 5f
cw_b B VSS 5f
cw_nb NB VSS 60f
cw_pb PB VSS 60f
cw_db DB VSS 20f
cw_nb0 NB0 VSS 10f
cw_pb0 PB0 VSS 10f
cw_nb1 NB1 VSS 10f
cw_pb1 PB1 VSS 10f
cw_nb2 NB2 VSS 10f
cw_pb2 PB2 VSS 10f
cw_nb3 NB3 VSS 10f
cw_pb3 PB3 VSS 10f
cw_outs0 OUT_S0 VSS 10f
cw_outt0 OUT_T0 VSS 10f
cw_outs1 OUT_S1 VSS 10f
cw_outt1 OUT_T1 VSS 10f
cw_outs2 OUT_S2 VSS 10f
cw_outt2 OUT_T2 VSS 10f
cw_outs3 OUT_S3 VSS 10f
cw_outt3 OUT_T3 VSS 10f
cw_ds DS VSS 60f
cw_dt DT VSS 60f
cw_ls LS VSS 60f
cw_lt LT VSS 60f
cw_vout VOUT VSS 30f
cw_vrep VREP VSS 30f
cw_cmp CMP VSS 10f
cw_cmpclk CMP_CLK VSS 20f
cw_coreen0 CORE_EN0 VSS 30f
cw_coreen1 CORE_EN1 VSS 30f
cw_coreen2 CORE_EN2 VSS 30f
cw_coreen3 CORE_EN3 VSS 30f
cw_senseon0 SENSE_ON0 VSS 30f
cw_senseon1 SENSE_ON1 VSS 30f
cw_senseon2 SENSE_ON2 VSS 30f
cw_senseon3 SENSE_ON3 VSS 30f
cw_sel0 SEL0 VSS 30f
cw_sel1 SEL1 VSS 30f
cw_sel2 SEL2 VSS 30f
cw_sel3 SEL3 VSS 30f
cw_c0 C0 VSS 40f
cw_c1 C1 VSS 40f
cw_c2 C2 VSS 40f
cw_c3 C3 VSS 40f
cw_c4 C4 VSS 40f
cw_c5 C5 VSS 40f
cw_xu XU VSS 40f
cw_rd RD VSS 30f
.ends lesam_ms
