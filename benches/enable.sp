lesam enable: settling of both outputs after enable, stored code applied
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=0 t_stress=1 t_read=1 t_clk=500n t_edge=2n t_ramp=1n
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})

.control
save v(vout) v(vrep)
tran 10n 130u
meas tran final_vout avg v(vout) from=120u to=130u
meas tran final_vrep avg v(vrep) from=120u to=130u
let error_out = abs(v(vout) - final_vout)
let error_rep = abs(v(vrep) - final_vrep)
meas tran last_out when error_out=1.25m cross=last
meas tran last_rep when error_rep=1.25m cross=last
let last_out_us = 1e6*last_out
let last_rep_us = 1e6*last_rep
print last_out_us last_rep_us final_vout final_vrep

* waveforms for the datasheet's settling plot
linearize
wrdata enable.dat v(vout) v(vrep)
.endc
.end
