aging shift bench with a reset between two analyses
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/tests/cases/aging/wrap.spice
vdd vdd 0 1.8
xdut vdd 0 out_s out_t lesam
is vdd out_s 100n
it vdd out_t 100n
.control
op
let base = v(out_s) - v(out_t)
set first = $curplot
setplot const
let base = {$first}.base
reset
*@age shift 30m
op
let aged = v(out_s) - v(out_t)
*@age print
let delta_mv = 1000 * (aged - base)
print delta_mv
.endc
.end
