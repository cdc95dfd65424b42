* node in with MIM and wiring capacitors to inp and vss only
.subckt pfga_spike inp out vb vdd vss
X0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 in inp 1e-14
Cw2 in vss 3e-15
.ends pfga_spike
