* cells of the stage-cache test
.subckt divider top out bottom
xupper top out resistor_unit
xlower out bottom resistor_unit
.ends divider
.subckt resistor_unit a b
r1 a b 1k
.ends resistor_unit
.subckt follower in out
e1 out 0 in 0 1
.ends follower
