name pfga_band_low
kit sky130A
supply 1.2
band {2 300}
gain {16 20.5}
ratio 10
tone 1000
load 1p
corners {tt_27 ff_85 ss_m20}
seed 1
layout 0
