* MN3 current at ff_85 for its gate at V_B and 15 mV above it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.options gmin=1e-15
.temp 85
xmn3 drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
vdrain drain 0 0.5
vgate gate 0 0.12

.control
op
let nominal = -i(vdrain)
alter vgate dc = 0.135
op
let shifted = -i(vdrain)
let ratio = op2.shifted / op1.nominal
print op1.nominal
print op2.shifted
print ratio
.endc
.end
