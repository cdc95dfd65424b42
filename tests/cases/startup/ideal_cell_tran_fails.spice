* The cell of ideal_cell.spice with one source whose expression has no real value after 10 s, where
* the transient stops with a timestep too small. A DC sweep sets time to its swept value, which
* never passes the 1.2 V supply, so the sweeps, the .op and the .ac are untouched.
.subckt pfga_spike inp out vb vdd vss
C0 in inp 2e-12
C1 in out 2e-13
Binverter drive vss V = 0.6 - 0.6 * tanh(20 * (v(in) - v(vss) - 0.5))
Rdrive drive out 1e6
Rfeedback out in 1e12
Isink in vss 1e-13
Bkick kick vss V = sqrt(10 - time)
Rkick kick vss 1e3
.ends pfga_spike
