* Current into a forced node in of the schematic pfga_core at fs_m20, read two ways
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.include ../../designs/pfga_spike/pfga_core.spice
.options gmin=1e-15 reltol=1e-9
.temp -20

* node in at 1.05 to 1.06 V against vss
vin_a in_a 0 1.05
vout_a out_a 0 1.195
xa in_a out_a vb_a vdd_a 0 pfga_core
vdd_a vdd_a 0 1.2
vb_a vb_a 0 0.12

* the same bias with node in as the reference
vin_b in_b 0 0
vss_b vss_b 0 -1.05
vdd_b vdd_b vss_b 1.2
vb_b vb_b vss_b 0.12
vout_b out_b vss_b 1.195
xb in_b out_b vb_b vdd_b vss_b pfga_core

.control
* third differences over 0.5 mV steps, whose smooth part is below 1e-18 A
dc vin_a 1.05 1.06 0.0005
let n = length(i(vin_a))
let third_a = i(vin_a)[3,n-1] - 3 * i(vin_a)[2,n-2] + 3 * i(vin_a)[1,n-3] - i(vin_a)[0,n-4]
let worst_a = vecmax(abs(third_a))
let current_a = i(vin_a)[10]
print current_a
print worst_a
dc vss_b -1.05 -1.06 -0.0005
let n = length(i(vin_b))
let third_b = i(vin_b)[3,n-1] - 3 * i(vin_b)[2,n-2] + 3 * i(vin_b)[1,n-3] - i(vin_b)[0,n-4]
let worst_b = vecmax(abs(third_b))
let current_b = i(vin_b)[10]
print current_b
print worst_b
.endc
.end
