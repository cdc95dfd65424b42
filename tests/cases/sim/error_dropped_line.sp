divider with a resistor value left out
v1 in 0 1.2
r1 in out 10k
r2 out 0

.control
op
let vout_mv = v(out) * 1000
print vout_mv
.endc
.end
