* pfga_lfp operating point at the corner's supply
* Written by fesgate views from the spec and sizing.tcl.
vss vss 0 0
vdd vdd vss {vdd}
vb vb vss 0.050
vinp inp vss 0
xdut inp out vb vdd vss pfga_lfp
cload out vss 1p
* MN2's p-well junction, which the extraction leaves out, as `fesgate views` estimated it from sizing.tcl
.include "$ROOT/build/pfga_lfp/pfga_lfp_pw2dn.spice"

.control
* The second .op moves ground to the level of node in. The RC extraction joins the pieces of in
* by wiring resistors down to 0.01 ohm, and read near 0.5 V their currents carry round-off of
* about 1e-14 A, which moves the cold-corner bias by a few mV against femtoamperes at in.
op
let shift = -v(xdut.in)
alter vss dc = shift
op
let vout_mv = (v(out) - v(vss)) * 1000
let vout_offset_mv = abs(v(out) - v(vss) - (v(vdd) - v(vss)) / 2) * 1000
let idd_ua = -i(vdd) * 1e6
print vout_mv
print vout_offset_mv
print idd_ua
.endc
.end
