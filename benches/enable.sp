lesam enable: output valid within 1.25 mV after enable, stored code applied
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=0 t_stress=1 t_clk=500n t_edge=2n t_ramp=1n
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})

.control
save v(vdd) v(vout) v(vrep)
let worst = 0
setplot const

* stored code at enable, supply settled
foreach code 0 32 63
  alterparam code_in = $code
  reset
  tran 10n 200u
  meas tran final_vout avg v(vout) from=190u to=200u
  meas tran final_vrep avg v(vrep) from=190u to=200u
  let err_out = abs(v(vout) - final_vout)
  let err_rep = abs(v(vrep) - final_vrep)
  meas tran t_out when err_out=1.25m cross=last
  meas tran t_rep when err_rep=1.25m cross=last
  let t_last = t_out
  if t_rep > t_last
    let t_last = t_rep
  end
  let valid_code_us = 1e6*(t_last - 2u)
  echo "code $code"
  print valid_code_us
  set run_plot = $curplot
  setplot const
  let valid = {$run_plot}.valid_code_us
  if valid > worst
    let worst = valid
  end
end

* enable held high through a 20 us supply ramp, timed from the supply within 1% of final
alterparam code_in = 32
alterparam t_en = 0
alterparam t_ramp = 20u
reset
tran 10n 200u
let t_supply = 0.99*20u
meas tran final_vout avg v(vout) from=190u to=200u
meas tran final_vrep avg v(vrep) from=190u to=200u
let err_out = abs(v(vout) - final_vout)
let err_rep = abs(v(vrep) - final_vrep)
meas tran t_out when err_out=1.25m cross=last
meas tran t_rep when err_rep=1.25m cross=last
let t_last = t_out
if t_rep > t_last
  let t_last = t_rep
end
let valid_ramp_us = 1e6*(t_last - t_supply)
echo "supply ramp, time origin: supply within 1% of final"
print valid_ramp_us
set run_plot = $curplot
setplot const
let valid = {$run_plot}.valid_ramp_us
if valid > worst
  let worst = valid
end

let valid_us = worst
print valid_us
.endc
.end
