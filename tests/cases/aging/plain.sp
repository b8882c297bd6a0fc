a deck with no shift, on a netlist with no sense finger
.include $SIGNOFF_NETLIST
vdd vdd 0 1.8
rload vdd out 1k
rpull out 0 1k
.control
op
let half_v = v(out)
print half_v
.endc
.end
