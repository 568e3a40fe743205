* stage-cache test: follower
.include @HEADER@
.include @NETLIST@
vin in 0 0.3
xbuf in out follower
.control
op
let copy = v(out)
echo "copy_v = $&copy"
.endc
.end
