lesam current: stress, relaxed and burst supply current, stress bias of the sense device
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=40u t_trim=1 code_in=32 t_stress=20u t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vdd) i(vsup) v(xdut.out_s) v(xdut.xcore.gate_s)
tran 10n 190u
let isup = -i(vsup)
let sense_vsg = v(xdut.out_s) - v(xdut.xcore.gate_s)
meas tran relaxed_a avg isup from=10u to=19u
meas tran relaxed_vsg avg sense_vsg from=10u to=19u
meas tran stress_a avg isup from=30u to=39u
meas tran stress_vsg_v avg sense_vsg from=30u to=39u
meas tran supply_v avg v(vdd) from=30u to=39u
meas tran burst_a avg isup from=40u to=190u
meas tran steady_a avg isup from=100u to=190u
let relaxed_na = 1e9*relaxed_a
let relaxed_vsg_mv = 1000*abs(relaxed_vsg)
let stress_na = 1e9*stress_a
let stress_drop_mv = 1000*abs(supply_v - stress_vsg_v)
let burst_ua = 1e6*burst_a
let steady_ua = 1e6*steady_a
print relaxed_na relaxed_vsg_mv stress_na stress_vsg_v stress_drop_mv burst_ua steady_ua

* largest 1 us mean of the burst, on a 10 ns grid
linearize isup
let burst = isup * (time ge 40u)
let len = length(time)
let sums = avg(burst) * (vector(len) + 1)
let means = (sums[100,len-1] - sums[0,len-101]) / 100
let peak_1us_ua = 1e6*vecmax(means)
print peak_1us_ua
.endc
.end
