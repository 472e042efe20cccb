// gmc_lpf2 behavioural model: the biquad with cubic transconductors, the buffer and the wake state

`include "disciplines.vams"

module gmc_lpf2(inp, inn, outp, outn, pd, vdd, vss);
    inout inp, inn, outp, outn, pd, vdd, vss;
    electrical inp, inn, outp, outn, pd, vdd, vss;

    // differential voltages of node 1 and node 2, and the wake state (1 awake, 0 in PD)
    electrical v1, v2, s;

    // transconductors: current into the positive output per volt of differential input (A/V, A/V^3)
    parameter real a1_in = 100e-6 from (0:inf);
    parameter real a3_in = -1e-4;
    parameter real a1_fb = 100e-6 from (0:inf);
    parameter real a3_fb = -1e-4;
    parameter real a1_int = 100e-6 from (0:inf);
    parameter real a3_int = -1e-4;
    parameter real a1_q = 100e-6 from (0:inf);
    parameter real a3_q = -1e-4;

    // buffer: differential output against node 2 (V/V, V^-2)
    parameter real buf_gain = 0.84 from (0:inf);
    parameter real buf_cubic = 0;

    // capacitance per side at each node, and the loss of node 1 as a differential conductance
    parameter real c1 = 4.7e-12 from (0:inf);
    parameter real c2 = 2.1e-12 from (0:inf);
    parameter real g1_loss = 0;

    // wake
    parameter real tau = 0.2e-6 from (0:inf);
    parameter real pd_width = 0.05 from (0:inf);
    parameter real g_park = 1e-4 from [0:inf);

    // ports
    parameter real r_in = 188e3 from (0:inf);
    parameter real r_out = 10 from (0:inf);
    parameter real idd_active = 0.527e-3 from [0:inf);
    parameter real idd_pd = 0.46e-6 from [0:inf);

    real p, vin, vfb, vcm, i_in, i_fb, i_int, i_q, vout;

    analog begin
        // PD as a smooth level: 1 above mid-supply, 0 below
        p = 0.5 * (1 + tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width));

        // wake: ds/dt = ((1 - p) - s) / tau
        I(s) <+ V(s) - (1 - p);
        I(s) <+ ddt(tau * V(s));

        vin = V(inp, inn);
        vfb = V(outn, outp);
        vcm = 0.5 * (V(inp, vss) + V(inn, vss));

        i_in = V(s) * (a1_in * vin + a3_in * pow(vin, 3));
        i_fb = V(s) * (a1_fb * vfb + a3_fb * pow(vfb, 3));
        i_int = V(s) * (a1_int * V(v1) + a3_int * pow(V(v1), 3));
        i_q = V(s) * (a1_q * vfb + a3_q * pow(vfb, 3));

        // node 1: c1 dv1/dt = 2 (i_in + i_fb) - g1_loss v1; the PD switches park it at zero
        I(v1) <+ ddt(c1 * V(v1));
        I(v1) <+ g1_loss * V(v1) + (1 - V(s)) * g_park * V(v1);
        I(v1) <+ -2 * (i_in + i_fb);

        // node 2: c2 dv2/dt = 2 (i_int + i_q)
        I(v2) <+ ddt(c2 * V(v2));
        I(v2) <+ (1 - V(s)) * g_park * V(v2);
        I(v2) <+ -2 * (i_int + i_q);

        // buffer, its output common mode at the input's, both outputs at vss in PD
        vout = buf_gain * V(v2) + buf_cubic * pow(V(v2), 3);
        I(outp, vss) <+ (V(outp, vss) - V(s) * (vcm + 0.5 * vout)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - V(s) * (vcm - 0.5 * vout)) / r_out;

        I(inp, inn) <+ vin / r_in;
        I(vdd, vss) <+ idd_pd + (idd_active - idd_pd) * V(s);
    end
endmodule
