lvt nfet at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* noopiter sends the operating point through gmin stepping, and the load is defined twice, as
* when a bench includes a cell and its parent, so that a good run carries notes and a warning.
.options noopiter
.subckt load top bottom
rload top bottom 20k
.ends
.subckt load top bottom
rload top bottom 20k
.ends

vdd d 0 1.2
vg g 0 0.6
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5

vload top 0 1.2
vstep in 0 pulse(0 1.2 1n 0.1n 0.1n 5n 10n)
vbias bottom 0
xload top out load
xm2 out in bottom 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
cload out 0 10f

.control
op
let id_ua = -i(vdd) * 1e6
print id_ua
dc vg 0 1.2 0.6
let id_high_ua = -i(vdd)[2] * 1e6
print id_high_ua
tran 0.05n 10n
meas tran fall_time trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
let fall_ps = fall_time * 1e12
print fall_ps
.endc
.end
