v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vb}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {pfga_core.sym} 0 0 0 0 {name=XCORE}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=CIN1
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -300 0 0 {name=CIN2
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 -270 0 1 {name=l9 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=CIN3
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 560 -330 0 1 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 -270 0 1 {name=l11 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -300 0 0 {name=CIN4
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 680 -330 0 1 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 680 -270 0 1 {name=l13 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CIN5
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 800 -330 0 1 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 800 -270 0 1 {name=l15 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -300 0 0 {name=CIN6
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l16 sig_type=std_logic lab=in}
C {lab_pin.sym} 920 -270 0 1 {name=l17 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -300 0 0 {name=CIN7
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1040 -330 0 1 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1040 -270 0 1 {name=l19 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -300 0 0 {name=CIN8
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1160 -330 0 1 {name=l20 sig_type=std_logic lab=in}
C {lab_pin.sym} 1160 -270 0 1 {name=l21 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -300 0 0 {name=CIN9
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1280 -330 0 1 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 -270 0 1 {name=l23 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=CIN10
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -330 0 1 {name=l24 sig_type=std_logic lab=in}
C {lab_pin.sym} 1400 -270 0 1 {name=l25 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -300 0 0 {name=CIN11
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 1 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 1520 -270 0 1 {name=l27 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -300 0 0 {name=CIN12
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1640 -330 0 1 {name=l28 sig_type=std_logic lab=in}
C {lab_pin.sym} 1640 -270 0 1 {name=l29 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -300 0 0 {name=CIN13
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1760 -330 0 1 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 1760 -270 0 1 {name=l31 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -300 0 0 {name=CIN14
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1880 -330 0 1 {name=l32 sig_type=std_logic lab=in}
C {lab_pin.sym} 1880 -270 0 1 {name=l33 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=CIN15
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -330 0 1 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 2000 -270 0 1 {name=l35 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -300 0 0 {name=CIN16
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2120 -330 0 1 {name=l36 sig_type=std_logic lab=in}
C {lab_pin.sym} 2120 -270 0 1 {name=l37 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -300 0 0 {name=CIN17
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2240 -330 0 1 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 2240 -270 0 1 {name=l39 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -300 0 0 {name=CIN18
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2360 -330 0 1 {name=l40 sig_type=std_logic lab=in}
C {lab_pin.sym} 2360 -270 0 1 {name=l41 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 -300 0 0 {name=CIN19
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2480 -330 0 1 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 2480 -270 0 1 {name=l43 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -300 0 0 {name=CIN20
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2600 -330 0 1 {name=l44 sig_type=std_logic lab=in}
C {lab_pin.sym} 2600 -270 0 1 {name=l45 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -300 0 0 {name=CIN21
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2720 -330 0 1 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 2720 -270 0 1 {name=l47 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -300 0 0 {name=CIN22
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2840 -330 0 1 {name=l48 sig_type=std_logic lab=in}
C {lab_pin.sym} 2840 -270 0 1 {name=l49 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -300 0 0 {name=CIN23
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2960 -330 0 1 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 2960 -270 0 1 {name=l51 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 -300 0 0 {name=CIN24
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3080 -330 0 1 {name=l52 sig_type=std_logic lab=in}
C {lab_pin.sym} 3080 -270 0 1 {name=l53 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -300 0 0 {name=CIN25
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3200 -330 0 1 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 3200 -270 0 1 {name=l55 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -300 0 0 {name=CIN26
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3320 -330 0 1 {name=l56 sig_type=std_logic lab=in}
C {lab_pin.sym} 3320 -270 0 1 {name=l57 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 -300 0 0 {name=CIN27
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3440 -330 0 1 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 3440 -270 0 1 {name=l59 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 -300 0 0 {name=CIN28
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3560 -330 0 1 {name=l60 sig_type=std_logic lab=in}
C {lab_pin.sym} 3560 -270 0 1 {name=l61 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3680 -300 0 0 {name=CIN29
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3680 -330 0 1 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 3680 -270 0 1 {name=l63 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -300 0 0 {name=CIN30
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3800 -330 0 1 {name=l64 sig_type=std_logic lab=in}
C {lab_pin.sym} 3800 -270 0 1 {name=l65 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=CF1
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 330 0 1 {name=l67 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 300 0 0 {name=CF2
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 440 270 0 1 {name=l68 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 330 0 1 {name=l69 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 300 0 0 {name=CF3
model=cap_mim_m3_1
W=25.0
L=25.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 560 270 0 1 {name=l70 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 330 0 1 {name=l71 sig_type=std_logic lab=out}
T {Written by fesgate views specs/lfp.tcl} -300 -320 0 0 0.3 0.3 {}
