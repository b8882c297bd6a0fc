lesam gain: reading change for a 30 mV sense shift at a fixed code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=32 t_stress=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep)

*@age shift 0
tran 10n 152u
meas tran fresh_vout avg v(vout) from=142u to=152u
meas tran fresh_vrep avg v(vrep) from=142u to=152u
let fresh_mv = 1000*(fresh_vout - fresh_vrep)
set fresh_plot = $curplot
setplot const
let fresh_mv = {$fresh_plot}.fresh_mv

*@age shift 30m
tran 10n 152u
meas tran aged_vout avg v(vout) from=142u to=152u
meas tran aged_vrep avg v(vrep) from=142u to=152u
*@age print
let aged_mv = 1000*(aged_vout - aged_vrep)
let delta_mv = aged_mv - fresh_mv
print fresh_mv aged_mv delta_mv
.endc
.end
