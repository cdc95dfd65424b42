garbled figure
v1 in 0 1.2
r1 in 0 1k

.control
op
echo "vout_mv = 6.5e+0x2"
.endc
.end
