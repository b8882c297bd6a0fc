lesam ripple: output ripple in a burst at mid code
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=32 t_stress=1 t_read=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep)
tran 10n 102u
meas tran vout_pp pp v(vout) from=98u to=102u
meas tran vrep_pp pp v(vrep) from=98u to=102u
let vout_pp_mv = 1000*vout_pp
let vrep_pp_mv = 1000*vrep_pp
print vout_pp_mv vrep_pp_mv
.endc
.end
