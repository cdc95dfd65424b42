* node in with two 10x10 MIM to inp, one 5x5 MIM to out and wiring capacitors
.subckt pfga_spike inp out vb vdd vss
X0 in inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp in sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 in out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
Cw0 in inp 1e-14
Cw1 out in 2e-15
Cw2 in vss 3e-15
Cw3 inp out 5e-15
.ends pfga_spike
C0 in out 1e-12
