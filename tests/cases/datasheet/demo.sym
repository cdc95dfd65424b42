v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vb dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
