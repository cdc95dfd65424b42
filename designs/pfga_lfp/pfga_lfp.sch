v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 -20 0 0 {name=p1 lab=inp}
C {opin.sym} 400 0 0 0 {name=p2 lab=out}
C {ipin.sym} -520 140 0 0 {name=p3 lab=vb}
C {iopin.sym} -520 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -520 200 0 0 {name=p5 lab=vss}
C {pfga_core.sym} 0 0 0 0 {name=XCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -20 1 0 {name=CIN[29:0]
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -260 3 0 {name=CF[2:0]
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} -160 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=vss}
N -520 -20 -310 -20 {}
N -250 -20 -160 -20 {}
N -160 -20 -80 -20 {}
N -160 -20 -160 -260 {}
N -160 -260 -30 -260 {}
N 80 0 240 0 {}
N 240 0 400 0 {}
N 240 0 240 -260 {}
N 30 -260 240 -260 {}
N -520 140 -120 140 {}
N -120 140 -120 20 {}
N -120 20 -80 20 {}
N 0 -120 0 -80 {}
N 0 80 0 120 {}
T {Written by fesgate views specs/lfp.tcl} -520 -200 0 0 0.25 0.25 {}
