nan figure
v1 in 0 1.2
r1 in out 10k
r2 out 0 30k

.control
op
let floor = ln(v(out) - v(out))
let spread_db = floor - floor
print spread_db
.endc
.end
