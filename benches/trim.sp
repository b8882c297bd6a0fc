lesam trim: SAR search from a settled bias, offset before and after
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=45u code_in=32 t_stress=1 t_read=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vdd) v(vout) v(vrep) v(trim_start) v(done) v(xdut.cmp_clk_a) v(xdut.xu_a) v(xdut.c0_a) v(xdut.c1_a) v(xdut.c2_a) v(xdut.c3_a) v(xdut.c4_a) v(xdut.c5_a)
tran 10n 155u
linearize
wrdata trim.dat v(vdd) v(vout) v(vrep) v(trim_start) v(done) v(xdut.cmp_clk_a) v(xdut.xu_a) v(xdut.c0_a) v(xdut.c1_a) v(xdut.c2_a) v(xdut.c3_a) v(xdut.c4_a) v(xdut.c5_a)
.endc
.end
