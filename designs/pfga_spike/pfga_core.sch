v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 0 0 0 {name=p1 lab=in}
C {opin.sym} 480 0 0 0 {name=p2 lab=out}
C {ipin.sym} -360 500 0 0 {name=p3 lab=vb}
C {iopin.sym} -360 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 620 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1
W=6.0
L=8.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1
W=16.8
L=8.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 300 0 1 {name=MN2
W=0.42
L=8.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 380 0 1 {name=MP2
W=0.42
L=20.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 500 0 0 {name=MN3
W=0.42
L=8.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 380 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 580 0 0 {name=l6 sig_type=std_logic lab=vss}
N -360 0 -200 0 {}
N -200 0 -60 0 {}
N -200 0 -200 340 {}
N -200 340 -200 470 {}
N -200 340 220 340 {}
N -60 -100 -20 -100 {}
N -60 -100 -60 0 {}
N -60 0 -60 100 {}
N -60 100 -20 100 {}
N 220 330 220 340 {}
N 220 340 220 350 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 360 0 {}
N 360 0 480 0 {}
N 360 0 360 340 {}
N 300 340 360 340 {}
N 260 300 300 300 {}
N 300 300 300 340 {}
N 300 340 300 380 {}
N 300 380 260 380 {}
N 20 -180 20 -130 {}
N 20 -130 20 -100 {}
N 20 100 20 130 {}
N 20 130 20 180 {}
N 220 230 220 270 {}
N 220 300 220 330 {}
N 100 380 220 380 {}
N 220 410 220 460 {}
N -360 500 -240 500 {}
N -200 500 -200 530 {}
N -200 530 -200 580 {}
T {MN2 sits in its own p-well inside deep n-well,
with its body tied to its source} 250 490 0 0 0.2 0.2 {}
T {Written by fesgate views specs/spike.tcl} 140 -220 0 0 0.25 0.25 {}
