// COURT channel model: continuous-time blocks for ngspice through OpenVAF

`include "disciplines.vams"
`include "constants.vams"

// Preamplifier: an inverting amplifier with one open-loop pole, Rf || Cf in feedback
// and a soft clip on its output. The input node carries the amplifier's own
// capacitance; the sensor is placed outside.
module court_preamp_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical amp;

    parameter real rf = 20e3 from (0:inf);
    parameter real cf = 27e-15 from [0:inf);
    parameter real cin = 0.25e-12 from [0:inf);
    parameter real a0 = 40 from (0:inf);
    parameter real tau = 1e-9 from (0:inf);
    parameter real vclip = 0.4 from (0:inf);
    parameter real vrest = 0.6;
    parameter real en = 1e-9 from [0:inf);

    analog begin
        // input and feedback network
        I(in, vss) <+ ddt(cin * V(in, vss));
        I(out, in) <+ V(out, in) / rf + ddt(cf * V(out, in));
        I(out, in) <+ white_noise(4 * `P_K * $temperature / rf, "rf");

        // open loop: tau d(amp)/dt + amp = -a0 (v(in) - vrest), on a 1 Ohm node
        I(amp, vss) <+ V(amp, vss) + a0 * (V(in, vss) - vrest) + ddt(tau * V(amp, vss));
        I(amp, vss) <+ white_noise(a0 * a0 * en * en, "input");

        // output clip
        V(out, vss) <+ vrest + vclip * tanh(V(amp, vss) / vclip);
    end
endmodule

// AC coupling: Cc from the preamplifier to sig, Rb from sig to its reference
module court_coupling_model(pre, sig, ref);
    inout pre, sig, ref;
    electrical pre, sig, ref;

    parameter real cc = 3e-12 from (0:inf);
    parameter real rb = 4.8e6 from (0:inf);

    analog begin
        I(pre, sig) <+ ddt(cc * V(pre, sig));
        I(sig, ref) <+ V(sig, ref) / rb + white_noise(4 * `P_K * $temperature / rb, "rb");
    end
endmodule

// Threshold: the DAC level behind its RC filter
module court_threshold_model(thr, vss);
    inout thr, vss;
    electrical thr, vss;

    parameter real vthr = 0.8;
    parameter real rfilt = 4.8e6 from (0:inf);
    parameter real cfilt = 3e-12 from (0:inf);

    analog begin
        I(thr, vss) <+ (V(thr, vss) - vthr) / rfilt + ddt(cfilt * V(thr, vss));
        I(thr, vss) <+ white_noise(4 * `P_K * $temperature / rfilt, "rfilt");
    end
endmodule

// Discriminator gain stages: gain with two poles, limited at vlimit between them.
// mid follows sig - thr through the first pole, and the limit and the second pole
// stand for the second stage. gain stands for g2p - g2n of the circuit, referred to vss.
module court_gain_model(sig, thr, gain, vss);
    inout sig, thr, gain, vss;
    electrical sig, thr, gain, vss;
    electrical mid;

    parameter real cin = 0.2e-12 from [0:inf);
    parameter real again = 17 from (0:inf);
    parameter real fgain = 600e6 from (0:inf);
    parameter real fgain2 = 1e9 from (0:inf);
    parameter real vlimit = 0.5 from (0:inf);
    parameter real en = 2e-9 from [0:inf);

    analog begin
        I(sig, vss) <+ ddt(cin * V(sig, vss));
        I(thr, vss) <+ ddt(cin * V(thr, vss));

        // first pole, with the input noise
        I(mid, vss) <+ 2 * `M_PI * fgain * (V(mid, vss) - V(sig, thr)) + ddt(V(mid, vss));
        I(mid, vss) <+ white_noise(pow(2 * `M_PI * fgain * en, 2), "input");

        // limit and second pole
        I(gain, vss) <+ 2 * `M_PI * fgain2 * (V(gain, vss) - vlimit * tanh(again * V(mid, vss) / vlimit))
                        + ddt(V(gain, vss));
    end
endmodule

// Comparator and output buffer. The state comp runs from -1 to +1. Fed back on
// itself with weight beta > 1 it is bistable, and its time constant bounds how fast
// it can turn, so the hysteresis and the delay at each overdrive come from one
// equation. The circuit's comparator slews at different rates up and down, so comp
// has a time constant for each direction, and the buffer one for each edge of out.
module court_comparator_model(gain, out, vss);
    inout gain, out, vss;
    electrical gain, out, vss;
    electrical comp, buffer;

    parameter real kc = 100 from (0:inf);
    parameter real beta = 1.2 from [0:inf);
    parameter real tauc_rise = 100e-12 from (0:inf);
    parameter real tauc_fall = 100e-12 from (0:inf);
    parameter real trise = 100e-12 from (0:inf);
    parameter real tfall = 100e-12 from (0:inf);
    parameter real vdd = 1.2 from (0:inf);
    parameter real kout = 20 from (0:inf);

    real target, tcomp, tbuffer;

    analog begin
        target = tanh(kc * V(gain, vss) + beta * V(comp, vss));
        tcomp = target > V(comp, vss) ? tauc_rise : tauc_fall;
        I(comp, vss) <+ (V(comp, vss) - target) / tcomp + ddt(V(comp, vss));

        tbuffer = V(comp, vss) > V(buffer, vss) ? trise : tfall;
        I(buffer, vss) <+ (V(buffer, vss) - V(comp, vss)) / tbuffer + ddt(V(buffer, vss));

        V(out, vss) <+ 0.5 * vdd * (1 + tanh(kout * V(buffer, vss)));
    end
endmodule
