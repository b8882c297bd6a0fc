aging shift written relative to each finger's own delvto
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/tests/cases/aging/wrap.spice
vdd vdd 0 1.8
xdut vdd 0 out_s out_t lesam
is vdd out_s 100n
it vdd out_t 100n
.control
*@age print
*@age shift 30m
op
*@age print
.endc
.end
