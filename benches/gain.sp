lesam gain: reading and ripple at a fixed code and a given sense shift
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=32 t_stress=1 t_read=1 t_clk=500n t_edge=2n shift=0
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep)
*@age shift shift
tran 10n 102u
meas tran read_vout avg v(vout) from=92u to=102u
meas tran read_vrep avg v(vrep) from=92u to=102u
meas tran vout_pp pp v(vout) from=98u to=102u
meas tran vrep_pp pp v(vrep) from=98u to=102u
*@age print
let reading_mv = 1000*(read_vout - read_vrep)
let vout_pp_mv = 1000*vout_pp
let vrep_pp_mv = 1000*vrep_pp
print reading_mv vout_pp_mv vrep_pp_mv
.endc
.end
