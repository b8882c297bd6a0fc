lesam_strongarm block bench: decisions, delay, charge, kickback and offset

vvdd vdd 0 {vdd}
vvss vss 0 0

* strobe at the search rate, one 500 ns pulse every 16 us through 1 kOhm
vclk clk_s 0 pulse(0 {vdd} 1u 3n 3n 497n 16u)
rclk clk_s clk 1k

* inputs
* the differential steps half way between strobes: -2 mV sets Q low at the first strobe,
* then +-0.5 and +-2 mV at 0.85 V and again at 1.1 V common mode
vcm cm 0 dc 0.85 ac 1 pwl(0 0.85 73u 0.85 73.1u 1.1)
vdm dm 0 pwl(0 -2m 9u -2m 9.1u 0.5m 25u 0.5m 25.1u -0.5m 41u -0.5m 41.1u 2m 57u 2m 57.1u -2m
+ 73u -2m 73.1u 0.5m 89u 0.5m 89.1u -0.5m 105u -0.5m 105.1u 2m 121u 2m 121.1u -2m)
vshift shift 0 dc 0
vsearch search 0 dc 0
binp inp_s 0 v = v(cm) + v(shift) + (v(dm) + v(search)) / 2
binn inn_s 0 v = v(cm) + v(shift) - (v(dm) + v(search)) / 2

* filter output impedance and load on each input
rinp inp_s inp 300k
rinn inn_s inn 300k
cinp inp 0 1p
cinn inn 0 1p

xdut vdd vss clk inp inn q lesam_strongarm

* logic input on q, on a supply of its own to keep its leakage out of the comparator's figures
vvdd_load vdd_load 0 {vdd}
xload q vss vss vdd_load vdd_load q_load sky130_fd_sc_hd__buf_2

* kickback seen at the inputs
bkick_cm kick_cm 0 v = abs(v(inp) - v(inp_s) + v(inn) - v(inn_s)) / 2
bkick_diff kick_diff 0 v = abs(v(inp) - v(inp_s) - v(inn) + v(inn_s))

.control
save clk q kick_cm kick_diff vvdd#branch
tran 1n 131u 0 20n

meas tran supply find v(clk) at = 1.3u
let half = supply / 2

* decisions, one expected level a strobe
let expect = vector(9)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 1
let expect[8] = 0
let wrong = 0
let delay_max = 0
let charge_max = 0
let kick_cm_max = 0
let kick_diff_max = 0
let previous = 0
let k = 0
while k lt 9
  let t_strobe = 1u + 16u * k
  let t_from = t_strobe - 50n
  let t_read = t_strobe + 450n
  let t_to = t_strobe + 2u
  let level = -10
  meas tran level find v(q) at = $&t_read
  if level lt -1
    echo "error: q not read at strobe $&k"
    quit 1
  end
  let decision = level gt half
  let wrong = wrong + (decision ne expect[k])

  * under mismatch a 0.5 mV step may not toggle Q, so only the strobes that do are timed
  if (k gt 0) and (decision ne previous)
    let t_clk = -1
    let t_q = -1
    meas tran t_clk when v(clk) = $&half rise = 1 td = $&t_from
    meas tran t_q when v(q) = $&half cross = 1 td = $&t_from
    if (t_clk lt 0) or (t_q lt 0)
      echo "error: no decision edge at strobe $&k"
      quit 1
    end
    if t_q - t_clk gt delay_max
      let delay_max = t_q - t_clk
    end
  end
  if k gt 0
    let charge = 0
    meas tran charge integ vvdd#branch from = $&t_from to = $&t_to
    if -charge gt charge_max
      let charge_max = -charge
    end
    let peak = 0
    meas tran peak max kick_cm from = $&t_from to = $&t_to
    if peak gt kick_cm_max
      let kick_cm_max = peak
    end
    let peak = 0
    meas tran peak max kick_diff from = $&t_from to = $&t_to
    if peak gt kick_diff_max
      let kick_diff_max = peak
    end
  end
  let previous = decision
  let k = k + 1
end

* idle current between strobes
let idle = 1
meas tran idle avg vvdd#branch from = 5u to = 8u

let decision_errors = wrong
let decision_delay_ns = delay_max * 1e9
let charge_per_decision_fc = charge_max * 1e15
let kickback_cm_mv = kick_cm_max * 1e3
let kickback_diff_mv = kick_diff_max * 1e3
let idle_current_na = abs(idle) * 1e9

echo "decision_errors = $&decision_errors"
echo "decision_delay_ns = $&decision_delay_ns"
echo "charge_per_decision_fc = $&charge_per_decision_fc"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "idle_current_na = $&idle_current_na"

* offset by binary search
* every step is one strobe from a fresh operating point, so no decision remembers the last
* the search state lives in shell variables because each tran opens a new plot
* vdm holds -2 mV until 9 us, which the result takes back out
set threshold = $&half
foreach common_shift 0 0.25
  alter vshift dc = $common_shift
  set low = -10m
  set high = 10m
  repeat 14
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vsearch dc = $middle
    tran 1n 1.6u
    let level = -10
    meas tran level find v(q) at = 1.45u
    if level lt -1
      echo "error: q not read in the offset search"
      quit 1
    end
    if level gt $threshold
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = (($low + $high) / 2 - 2m) * 1e3
  if $common_shift eq 0
    echo "offset_mv = $&offset_mv"
  else
    echo "offset_1v1_mv = $&offset_mv"
  end
end

* input capacitance at rest, both inputs moved together at 0.85 V
alter vshift dc = 0
alter vsearch dc = 0
save inp inp_s
ac lin 1 10k 10k
let load = imag((v(inp_s) - v(inp)) / 300k / v(inp)) / (2 * pi * 10k)
let input_cap_ff = (load - 1p) * 1e15
echo "input_cap_ff = $&input_cap_ff"
.endc

.end
