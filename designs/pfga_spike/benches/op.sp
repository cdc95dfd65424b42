* pfga_spike operating point at the corner's supply
* Written by fesgate views from the spec and sizing.tcl.
vdd vdd 0 {vdd}
vb vb 0 0.12
vinp inp 0 0
xdut inp out vb vdd 0 pfga_spike
cload out 0 1p

.control
op
let vout_mv = v(out) * 1000
let vout_offset_mv = abs(v(out) - v(vdd) / 2) * 1000
let idd_ua = -i(vdd) * 1e6
print vout_mv
print vout_offset_mv
print idd_ua
.endc
.end
