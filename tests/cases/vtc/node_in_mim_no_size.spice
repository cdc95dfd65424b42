* node in with a MIM line that gives its length but not its width
.subckt pfga_spike inp out vb vdd vss
X0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 in out sky130_fd_pr__cap_mim_m3_1 l=5 m=1
Cw1 out in 2e-15
.ends pfga_spike
