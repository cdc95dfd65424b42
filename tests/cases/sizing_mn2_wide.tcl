# The design's sizes with MN2 twice as wide as MN3, so that the two thresholds spread apart
mn1_w 6.0
mn1_l 8.0
mp1_w 16.8
mp1_l 8.0
mn2_w 0.84
mn2_l 8.0
mp2_w 0.42
mp2_l 20.0
mn3_w 0.42
mn3_l 8.0
vb 0.050
cap_w 10.0
cap_l 10.0
cin_units 20
cf_units 2
fl_ceiling 48.2
pw_tie out
