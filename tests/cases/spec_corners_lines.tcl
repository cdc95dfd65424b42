# Corners over several lines, with comments between the pairs before and after them
name pfga_lines
kit sky130A
supply 1.2
band {300 7000}
gain {16 20.5}
ratio 10
tone 1000
load 1p
# slow and fast corners follow
corners {
    tt_27 tt_m20 tt_85
    ff_m20 ff_85
    ss_m20 ss_85
    fs_m20 fs_85 sf_m20 sf_85
}
# the seed of every random draw
seed 1
layout 1
