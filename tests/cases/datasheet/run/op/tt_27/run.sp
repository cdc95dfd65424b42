* demo operating point
vss vss 0 0
vdd vdd vss 1.2
vb vb vss 0.050
vinp inp vss 0
xdut inp out vb vdd vss demo
.end
