aging shift with the top-level instance in an included file
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/tests/cases/aging/wrap.spice
.include $ROOT/tests/cases/aging/top.spice
vdd vdd 0 1.8
.control
*@age shift 30m
op
*@age print
.endc
.end
