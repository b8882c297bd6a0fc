lesam digital reading, fresh enable with the stored code, the sense device aged and READ_START
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=32 t_stress=1 t_read=5u t_clk=500n t_edge=2n shift=30m
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep) v(read_done) v(range) v(drift0) v(drift1) v(drift2) v(drift3) v(drift4) v(drift5) v(drift6)
*@age shift shift
tran 10n 142u
meas tran read_done_at when v(read_done)=0.6 rise=1
meas tran d0 find v(drift0) at=141u
meas tran d1 find v(drift1) at=141u
meas tran d2 find v(drift2) at=141u
meas tran d3 find v(drift3) at=141u
meas tran d4 find v(drift4) at=141u
meas tran d5 find v(drift5) at=141u
meas tran d6 find v(drift6) at=141u
meas tran range_v find v(range) at=141u
meas tran done_v find v(read_done) at=141u
meas tran before_vout avg v(vout) from=92u to=102u
meas tran before_vrep avg v(vrep) from=92u to=102u
meas tran after_vout avg v(vout) from=131u to=141u
meas tran after_vrep avg v(vrep) from=131u to=141u
*@age print
let raw = (d0 gt 0.6) + 2*(d1 gt 0.6) + 4*(d2 gt 0.6) + 8*(d3 gt 0.6) + 16*(d4 gt 0.6) + 32*(d5 gt 0.6) + 64*(d6 gt 0.6)
let drift = raw - 128*(d6 gt 0.6)
let range_flag = range_v gt 0.6
let read_done_flag = done_v gt 0.6
let read_us = 1e6*read_done_at
let before_mv = 1000*(before_vout - before_vrep)
let after_mv = 1000*(after_vout - after_vrep)
print drift range_flag read_done_flag read_us before_mv after_mv
.endc
.end
