# Step 2 of fesgate size sets mn1_w, step 3 sets mn2_l, mn3_l, mp2_l and vb, and step 4 sets cin_units, cf_units and fl_ceiling. The other values are starting sizes from sizing.md.
mn1_w 1.5
mn1_l 8.0
mp1_w 3.36
mp1_l 8.0
mn2_w 0.42
mn2_l 8.0
mp2_w 0.42
mp2_l 20.0
mn3_w 0.42
mn3_l 8.0
vb 0.010
cap_w 10.0
cap_l 10.0
cin_units 10
cf_units 1
fl_ceiling 53.0
