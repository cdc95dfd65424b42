* pfga_spike from ideal elements: an inverter of gain 12 through Vin = 0.5 V and Vout = 0.6 V,
* and at node in a 1 Tohm feedback resistor from out and a 100 fA sink, so that the buffer holds
* Vin = Vout - 0.1 V and the loop settles at Vin = 0.5 V and Vout = 0.6 V
.subckt pfga_spike inp out vb vdd vss
C0 in inp 2e-12
C1 in out 2e-13
Binverter drive vss V = 0.6 - 0.6 * tanh(20 * (v(in) - v(vss) - 0.5))
Rdrive drive out 1e6
Rfeedback out in 1e12
Isink in vss 1e-13
.ends pfga_spike
