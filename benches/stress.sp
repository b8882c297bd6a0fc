lesam stress: supply current and sense bias in stress mode, then the logic's settle count after EN
* the logic as kit gates, so its leakage is counted
.include $ROOT/build/gates/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=40u t_trim=1 code_in=32 t_stress=20u t_read=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vdd) i(vsup) v(xdut.out_s) v(xdut.xcore.gate_s) v(xdut.core_en_a) v(done)
+ v(xdut.c0_a) v(xdut.c1_a) v(xdut.c2_a) v(xdut.c3_a) v(xdut.c4_a) v(xdut.c5_a)
* CORE_EN rises 39.6 us after EN at every corner, so the run ends 1.4 us after it
tran 10n 81u
let isup = -i(vsup)
let sense_vsg = v(xdut.out_s) - v(xdut.xcore.gate_s)
meas tran relaxed_a avg isup from=10u to=19u
meas tran relaxed_vsg avg sense_vsg from=10u to=19u
meas tran stress_a avg isup from=30u to=39u
meas tran stress_vsg_v avg sense_vsg from=30u to=39u
meas tran supply_v avg v(vdd) from=30u to=39u
let relaxed_na = 1e9*relaxed_a
let relaxed_vsg_mv = 1000*abs(relaxed_vsg)
let stress_na = 1e9*stress_a
let stress_drop_mv = 1000*abs(supply_v - stress_vsg_v)
print relaxed_na relaxed_vsg_mv stress_na stress_vsg_v stress_drop_mv

* gate-level logic alive
* a logic left unreset or stuck draws too little, so the settle count and the applied code are checked
let core_en_rel = v(xdut.core_en_a)/v(vdd)
meas tran core_en_t when core_en_rel=0.5 rise=1
meas tran c0_v find v(xdut.c0_a) at=80.5u
meas tran c1_v find v(xdut.c1_a) at=80.5u
meas tran c2_v find v(xdut.c2_a) at=80.5u
meas tran c3_v find v(xdut.c3_a) at=80.5u
meas tran c4_v find v(xdut.c4_a) at=80.5u
meas tran c5_v find v(xdut.c5_a) at=80.5u
let done_abs = abs(v(done))
meas tran done_max max done_abs from=40u to=81u
let half = supply_v/2
let code_applied = (c0_v gt half) + 2*(c1_v gt half) + 4*(c2_v gt half) + 8*(c3_v gt half) + 16*(c4_v gt half) + 32*(c5_v gt half)
let core_en_us = 1e6*core_en_t - 40
let done_v = done_max
print core_en_us code_applied done_v
.endc
.end
