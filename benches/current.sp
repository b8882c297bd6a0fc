lesam current: supply current of a burst, STRESS_EN high as between bursts
* the logic as kit gates, so its own current is counted
.include $ROOT/build/gates/lesam_ctrl.spice
.include $ROOT/build/gates/lesam_ctrl_cells.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=32 t_stress=1u t_read=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vdd) i(vsup)
tran 10n 102u
let isup = -i(vsup)
meas tran burst_a avg isup from=2u to=102u
meas tran steady_a avg isup from=62u to=102u
let burst_ua = 1e6*burst_a
let steady_ua = 1e6*steady_a
print burst_ua steady_ua

* largest 1 us mean of the burst, on a 10 ns grid
linearize isup
let burst = isup * (time ge 2u)
let len = length(time)
let sums = avg(burst) * (vector(len) + 1)
let means = (sums[100,len-1] - sums[0,len-101]) / 100
let peak_1us_ua = 1e6*vecmax(means)
print peak_1us_ua
.endc
.end
