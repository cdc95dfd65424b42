* pfga_lfp input-referred noise from 20 to 300 Hz
* Written by fesgate views from the spec and sizing.tcl.
vss vss 0 0
vdd vdd vss {vdd}
vb vb vss 0.050
vinp inp vss dc 0 ac 1
xdut inp out vb vdd vss pfga_lfp
cload out vss 1p
* MN2's p-well junction, which the extraction leaves out, as `fesgate views` estimated it from sizing.tcl. Its shot
* noise is part of the diode's noise.
.include "$ROOT/build/pfga_lfp/pfga_lfp_pw2dn.spice"

.control
op
let shift = -v(xdut.in)
alter vss dc = shift
op
let idd_ua = -i(vdd) * 1e6
set idd = "$&idd_ua"
print idd_ua
noise v(out, vss) vinp dec 20 20 300
let vin_rms_uv = inoise_total * 1e6
let kt = 1.380649e-23 * ($temp + 273.15)
let nef = inoise_total * sqrt(2 * $idd * 1e-6 / (pi * (kt / 1.602176634e-19) * 4 * kt * 280))
print vin_rms_uv
print nef
* The density curve goes beside the deck, where the datasheet reads it. The spectra are the plot
* before the integrated one, and ngspice numbers its plots over the whole run, so none is named.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end
