* Closed-loop bias of the schematic pfga_core at sf_85 for three values of V_B
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include ../../designs/pfga_spike/pfga_core.spice
.options gmin=1e-15
.temp 85
xcore in out vb vdd 0 pfga_core
vdd vdd 0 1.2
vb vb 0 0.12

.control
op
let vout_120 = v(out) * 1000
alter vb dc = 0.08
op
let vout_80 = v(out) * 1000
alter vb dc = 0.04
op
let vout_40 = v(out) * 1000
print op1.vout_120
print op2.vout_80
print op3.vout_40
.endc
.end
