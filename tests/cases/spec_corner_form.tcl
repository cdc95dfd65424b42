name refused_case
kit sky130A
supply 1.2
band {300 7000}
gain {16 20.5}
ratio 10
tone 1000
load 1p
corners {tt_27 tt27 tt_85}
seed 1
layout 1
