v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 0 0 0 1 {name=l3 sig_type=std_logic lab=middle}
C {ipin.sym} -100 0 0 0 {name=p1 lab=top}
