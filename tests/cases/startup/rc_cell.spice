* A first-order cell for the start-up transient: out charges through 1 Mohm onto 1 nF towards vb
* (tau = 1 ms), and in follows vb through 1 kohm onto 1 pF (tau = 1 ns)
.subckt rc_cell inp out vb vdd vss in
Rout out vb 1e6
Cout out vss 1e-9
Rin in vb 1e3
Cin in vss 1e-12
.ends rc_cell
