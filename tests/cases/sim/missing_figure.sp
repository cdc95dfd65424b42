divider without its current
v1 in 0 1.2
r1 in out 10k
r2 out 0 30k

.control
op
let vout_mv = v(out) * 1000
let iin_ua = -i(v1) * 1e6
print vout_mv
.endc
.end
