v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vb}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
W=6.0
L=8.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1
W=16.8
L=8.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
W=0.42
L=8.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2
W=0.42
L=20.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN3
W=0.42
L=8.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Written by fesgate views specs/spike.tcl} -300 -320 0 0 0.3 0.3 {}
