lesam supply: reading at a 30 mV shift at one supply and code
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

* the supply of this run, above the corner's own
.param vdd=1.62
.param t_rst=0.5u t_en=2u t_trim=1 code_in=0 t_stress=1 t_read=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vdd) v(vout) v(vrep)
*@age shift 30m
tran 10n 102u
meas tran supply_v avg v(vdd) from=92u to=102u
meas tran read_vout avg v(vout) from=92u to=102u
meas tran read_vrep avg v(vrep) from=92u to=102u
*@age print
let reading_mv = 1000*(read_vout - read_vrep)
print supply_v reading_mv
.endc
.end
