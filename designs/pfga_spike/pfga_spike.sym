v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
T {inp} -55 -30 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -10 0 1 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vb dir=in}
T {vb} -55 10 0 0 0.2 0.2 {}
L 4 0 -60 0 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 5 -55 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {@symname} 0 -7 0 0 0.2 0.2 {hcenter=true}
