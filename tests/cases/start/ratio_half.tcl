name pfga_ratio_half
kit sky130A
supply 1.2
band {300 7000}
gain {16 20.5}
ratio 10.5
tone 1000
load 1p
corners {tt_27 ff_85 ss_m20}
seed 1
layout 0
