v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1O0 0 0 0 {name=C2 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
