rise time past the supply
v1 in 0 pulse(0 1.2 1n 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
tran 0.1n 20n
meas tran rise_time trig v(out) val=0.12 rise=1 targ v(out) val=1.5 rise=1
let rise_ps = rise_time * 1e12
print rise_ps
.endc
.end
