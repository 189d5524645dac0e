Resistor divider with a known output
v1 top 0 1.8
r1 top out 3k
r2 out 0 1k
.control
op
let out_v = v(out)
print out_v
.endc
.end
