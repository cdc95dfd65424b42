* Operating point of the schematic pfga_spike at tt_27 with MN2's p-well junction on the card pw2dn (rs = 0)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../models/pw2dn.spice
.include ../../designs/pfga_spike/pfga_spike.spice
.options gmin=1e-18
.temp 27
vdd vdd 0 1.2
vb vb 0 0.050
vinp inp 0 0
xdut inp out vb vdd 0 pfga_spike
cload out 0 1p
xpw xdut.in out pw2dn area=33.496 perim=27.860

.control
op
let vout_own_mv = v(out) * 1000
print vout_own_mv
.endc
.end
