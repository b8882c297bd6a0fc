lesam_strongarm decisions at plus and minus 1 mV, 0.81 and 1.02 V common mode

vvdd vdd 0 {vdd}
vvss vss 0 0

* strobe every 8 us, 500 ns high, 3 ns edges through 1 kOhm
vclk clk_s 0 pulse(0 {vdd} 2u 3n 3n 497n 8u)
rclk clk_s clk 1k

* the first strobe sets Q low, then every point flips it
* strobe   2u    10u    18u    26u    34u
* input   -1m    +1m    -1m    +1m    -1m   (mV)
* common  0.81   0.81   0.81   1.02   1.02  (V)
vcm cm 0 pwl(0 0.81 21u 0.81 21.1u 1.02)
vdm dm 0 pwl(0 -1m 5u -1m 5.1u 1m 13u 1m 13.1u -1m 21u -1m 21.1u 1m 29u 1m 29.1u -1m)
binp inp_s 0 v = v(cm) + v(dm) / 2
binn inn_s 0 v = v(cm) - v(dm) / 2

* low-pass output impedance and load on each input
rinp inp_s inp 300k
rinn inn_s inn 300k
cinp inp 0 1p
cinn inn 0 1p

xdut vdd vss clk inp inn q lesam_strongarm

* a unit inverter of the logic on Q, on a supply of its own
vvdd_load vdd_load 0 {vdd}
xloadn q_load q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xloadp q_load q vdd_load vdd_load sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save clk q
tran 0.5n 36u 0 5n

meas tran supply find v(clk) at = 2.3u
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

let wrong = 0
let delay_worst = 0
let k = 1
while k lt 5
  let t_strobe = 2u + 8u * k
  let t_from = t_strobe - 50n
  let expect = k % 2

  let t_clk = -1
  meas tran t_clk when v(clk) = $&half rise = 1 td = $&t_from
  if t_clk lt 0
    echo "error: no strobe edge at point $&k"
    quit 1
  end

  * Q must reach the far rail's 90% mark in the expected direction
  let t_q = -1
  if expect
    meas tran t_q when v(q) = $&high rise = 1 td = $&t_from
  else
    meas tran t_q when v(q) = $&low fall = 1 td = $&t_from
  end
  let delay = 1e-6
  if t_q gt 0
    let delay = t_q - t_clk
  end

  let t_check = t_clk + 250n
  let level = -10
  meas tran level find v(q) at = $&t_check
  if level lt -1
    echo "error: q not read at point $&k"
    quit 1
  end
  let latched = (expect and (level gt high)) or ((not expect) and (level lt low))
  if (not latched) or (delay gt 250n)
    let wrong = wrong + 1
  end
  if delay gt delay_worst
    let delay_worst = delay
  end

  let delay_ns = delay * 1e9
  if k eq 1
    echo "delay_081_pos_ns = $&delay_ns"
  end
  if k eq 2
    echo "delay_081_neg_ns = $&delay_ns"
  end
  if k eq 3
    echo "delay_102_pos_ns = $&delay_ns"
  end
  if k eq 4
    echo "delay_102_neg_ns = $&delay_ns"
  end
  let k = k + 1
end

let decisions_wrong = wrong
let delay_worst_ns = delay_worst * 1e9
echo "decisions_wrong = $&decisions_wrong"
echo "delay_worst_ns = $&delay_worst_ns"
.endc

.end
