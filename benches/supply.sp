lesam supply: reading at a 30 mV shift, 1.62 V against 1.98 V, codes 0 and 63
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lesam_ctrl.spice
.include $ROOT/spice/lesam.spice
.include $ROOT/benches/harness.spice

.param t_rst=0.5u t_en=2u t_trim=1 code_in=0 t_stress=1 t_clk=500n t_edge=2n
vsup vdd 0 {vdd}

.control
save v(vout) v(vrep)
let worst = 0
setplot const

foreach code 0 63
  alterparam code_in = $code
  alterparam vdd = 1.62
  reset
  *@age shift 30m
  tran 10n 152u
  meas tran low_vout avg v(vout) from=142u to=152u
  meas tran low_vrep avg v(vrep) from=142u to=152u
  let low_mv = 1000*(low_vout - low_vrep)
  set low_plot = $curplot
  setplot const
  let low_mv = {$low_plot}.low_mv

  alterparam vdd = 1.98
  reset
  *@age shift 30m
  tran 10n 152u
  meas tran high_vout avg v(vout) from=142u to=152u
  meas tran high_vrep avg v(vrep) from=142u to=152u
  *@age print
  let high_mv = 1000*(high_vout - high_vrep)
  let change_mv = abs(high_mv - low_mv)
  echo "code $code"
  print low_mv high_mv change_mv
  set high_plot = $curplot
  setplot const
  let change = {$high_plot}.change_mv
  if change > worst
    let worst = change
  end
end
let reading_change_mv = worst
print reading_change_mv
.endc
.end
