lesam_nonoverlap phases from a 2 MHz clock

vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 100n 3n 3n 247n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.003u {vdd})
ren en_src en 1k

xdut vdd 0 clk en p1 p1b p2 p2b lesam_nonoverlap

* next stage and wire
xsc a 0 p1 p2 0 lesam_screq
va a_src 0 dc 50m
ra a_src a 10k
chold a 0 1p
cw1 p1 0 5f
cw2 p2 0 5f
cw3 p1b 0 5f
cw4 p2b 0 5f

.tran 0.1n 6u
.save v(vdd) v(p1) v(p2) v(p1b) v(p2b) v(en) i(vsup)

.control
run
meas tran vdd_v avg v(vdd) from=0 to=0.1u
let h = vdd_v / 2

* enable low, phases off
meas tran p1_off max v(p1) from=0.2u to=0.95u
meas tran p2_off max v(p2) from=0.2u to=0.95u
meas tran p1b_off min v(p1b) from=0.2u to=0.95u
meas tran p2b_off min v(p2b) from=0.2u to=0.95u

* one cycle well after enable
meas tran t_p1_rise when v(p1)=h rise=4
meas tran t_p1_fall when v(p1)=h fall=4
meas tran t_p2_rise when v(p2)=h rise=1 td=$&t_p1_fall
meas tran t_p2_fall when v(p2)=h fall=1 td=$&t_p2_rise
meas tran t_p1_next when v(p1)=h rise=1 td=$&t_p2_fall
meas tran i_avg avg i(vsup) from=4u to=6u

let gap_p1_p2_ns = (t_p2_rise - t_p1_fall) * 1e9
let gap_p2_p1_ns = (t_p1_next - t_p2_fall) * 1e9
let p1_width_ns = (t_p1_fall - t_p1_rise) * 1e9
let p2_width_ns = (t_p2_fall - t_p2_rise) * 1e9
let off_high_v = max(p1_off, p2_off)
let off_low_v = min(p1b_off, p2b_off)
let dynamic_ua = -i_avg * 1e6
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "p1_width_ns = $&p1_width_ns"
echo "p2_width_ns = $&p2_width_ns"
echo "disabled_phase_high_v = $&off_high_v"
echo "disabled_phase_bar_low_v = $&off_low_v"
echo "dynamic_ua = $&dynamic_ua"
.endc
.end
