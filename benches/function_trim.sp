lesam function, production trim with the sense device unstressed
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=5u code_in=32 t_stress=1 t_read=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep) v(done) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5)
*@age shift 0
tran 10n 150u
meas tran done_at when v(done)=0.6 rise=1
meas tran b0 find v(code_out0) at=148u
meas tran b1 find v(code_out1) at=148u
meas tran b2 find v(code_out2) at=148u
meas tran b3 find v(code_out3) at=148u
meas tran b4 find v(code_out4) at=148u
meas tran b5 find v(code_out5) at=148u
meas tran trim_vout avg v(vout) from=144u to=149u
meas tran trim_vrep avg v(vrep) from=144u to=149u
let code = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6) + 16*(b4 gt 0.6) + 32*(b5 gt 0.6)
let residual_mv = 1000*(trim_vout - trim_vrep)
let done_us = 1e6*done_at
print code residual_mv done_us
.endc
.end
