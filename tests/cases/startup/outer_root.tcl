# The solver's other root at tt_m20, which tests/faults/outer_root.patch makes it take
vin -2.695
vout -17.03
other -2.695
brackets 1
crossings {}
