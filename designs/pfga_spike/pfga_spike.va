// Large-signal model of pfga_spike after the PFGA paper, Section 6 (Figure 13a), fitted per corner by fesgate model
`include "disciplines.vams"

module pfga_spike(inp, out, vb, vdd, vss);
    inout inp, out, vb, vdd, vss;
    electrical inp, out, vb, vdd, vss, in;

    // CAPACITORS
    parameter real cin = 4e-12 from (0:inf);
    parameter real cf = 4e-13 from (0:inf);
    parameter real cio = 0 from [0:inf);       // devices and p-well junction, in to out, at d0
    parameter real cio1 = 0;                   // its slope and curvature in Vout - Vin
    parameter real cio2 = 0;
    parameter real cg = 0 from [0:inf);        // in to the rails
    parameter real cout = 0 from [0:inf);      // out to the rails, less the load, at vin0 + d0
    parameter real cout1 = 0;
    parameter real cout2 = 0;

    // INVERTER
    parameter real vm = 0.55;                  // V, where out crosses half the supply
    parameter real window = 0.01 from (0:inf);
    parameter real a0 = 0;
    parameter real a1 = 1000;
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real a4 = 0;
    parameter real a5 = 0;
    parameter real go = 1e-8 from (0:inf);

    // BUFFER
    parameter real d0 = 0.04;                  // V, Vout - Vin at the fitted point
    parameter real vb0 = 0.05;
    parameter real vin0 = 0.55;
    parameter real i2 = 1e-13 from [0:inf);    // MN2's channel, vdd to in
    parameter real s2 = 0.04 from (0:inf);
    parameter real i3 = 1e-13 from [0:inf);    // MN3's channel, in to vss
    parameter real s3 = 0.04 from (0:inf);
    parameter real l3 = 0;
    parameter real ip = 0 from [0:inf);        // MP2's channel, in to vss
    parameter real sp = 0.04 from (0:inf);
    parameter real ipw = 0 from [0:inf);       // p-well junction, out to in
    parameter real spw = 0.03 from (0:inf);
    parameter real ij = 0;                     // drain and source junctions, vdd to in

    real t, p, d, x, y;

    analog begin
        // Inverter curve, saturating at the rails
        t = window * tanh((V(in, vss) - vm) / window);
        p = a0 + t * (a1 + t * (a2 + t * (a3 + t * (a4 + t * a5))));
        I(out, vss) <+ go * (V(out, vss) - V(vdd, vss) / (1 + exp(p)));

        // Buffer currents into in
        d = V(out, in);
        I(vdd, in) <+ i2 * limexp((d - d0) / s2) + ij;
        I(in, vss) <+ i3 * limexp((V(vb, vss) - vb0) / s3) * (1 + l3 * (V(in, vss) - vin0));
        I(in, vss) <+ ip * limexp((d0 - d) / sp);
        I(out, in) <+ ipw * (1 - limexp(-d / spw));

        // Capacitors, those of the junctions and devices against their voltage
        I(inp, in) <+ cin * ddt(V(inp, in));
        I(in, out) <+ cf * ddt(V(in, out));
        x = d - d0;
        I(out, in) <+ ddt(x * (cio + x * (cio1 / 2 + x * cio2 / 3)));
        I(in, vss) <+ cg * ddt(V(in, vss));
        y = V(out, vss) - vin0 - d0;
        I(out, vss) <+ ddt(y * (cout + y * (cout1 / 2 + y * cout2 / 3)));
    end
endmodule
