lesam function, fresh enable with the stored code and the sense device aged
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=32 t_stress=1 t_read=1 t_clk=500n t_edge=2n shift=30m
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep)
*@age shift shift
tran 10n 102u
meas tran read_vout avg v(vout) from=92u to=102u
meas tran read_vrep avg v(vrep) from=92u to=102u
*@age print
let reading_mv = 1000*(read_vout - read_vrep)
print reading_mv
.endc
.end
