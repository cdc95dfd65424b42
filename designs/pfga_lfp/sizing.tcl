# Step 2 of fesgate size sets mn1_w, step 3 sets mn2_l, mn3_l, mp2_l and vb, step 4 sets cin_units, cf_units and fl_ceiling, the junction study sets pw_tie and may move MN2, the units and vb, and the noise sweep sets mp1_w, mp1_l and mn1_l. Every size starts from the rules of sizing.md ("Starting sizes"), and cap_w and cap_l stay there.
mn1_w 12.0
mn1_l 16.0
mp1_w 33.6
mp1_l 16.0
mn2_w 0.42
mn2_l 8.0
mp2_w 0.42
mp2_l 20.0
mn3_w 0.42
mn3_l 8.0
vb 0.050
cap_w 25.0
cap_l 25.0
cin_units 30
cf_units 3
fl_ceiling 5.6
pw_tie out
