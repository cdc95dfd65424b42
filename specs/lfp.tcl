name pfga_lfp
kit sky130A
supply 1.2
band {20 300}
gain {16 20.5}
ratio 10
tone 100
load 1p
corners {tt_27 tt_m20 tt_85 ff_m20 ff_85 ss_m20 ss_85 fs_m20 fs_85 sf_m20 sf_85}
seed 1
layout 0
