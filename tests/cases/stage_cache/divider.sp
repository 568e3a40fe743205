* stage-cache test: divider
.include @HEADER@
.include @NETLIST@
vsup top 0 {vdd}
xdiv top mid 0 divider
.control
op
let half = v(mid)
echo "half_v = $&half"
.endc
.end
