// lacoil oscillator model

`include "constants.vams"
`include "disciplines.vams"

// The tank between TANK and TREF, the core's negative conductance and the chip capacitance at TANK
module lacoil(tank, tref);
    inout tank, tref;
    electrical tank, tref;

    // Sensor tank, Rp = Q w0 L
    parameter real inductance = 4.7e-6 from (0:inf);
    parameter real capacitance = 330e-12 from [0:inf);
    parameter real q = 20 from (0:inf);
    parameter real f_q = 4.04e6 from (0:inf);

    // Divider and parasitic capacitance at TANK
    parameter real c1 = 250.9e-12 from (0:inf);
    parameter real c2 = 376.4e-12 from (0:inf);
    parameter real cpar = 0 from (-inf:inf);

    // Tail DAC, I = iu (16 + M) 2^E
    (*type="instance"*) parameter integer code = 0 from [0:63];
    parameter real iu = 5e-6 from (0:inf);

    // Core, i = gain I tanh(v / vs), with vs = vs_ref (I / iref)^exponent
    parameter real gain = 0.5 from (0:inf);
    parameter real vs_ref = 0.1 from (0:inf);
    parameter real exponent = 0.5 from [-2:2];
    parameter real iref = 100e-6 from (0:inf);

    branch (tank, tref) coil, core;

    real rp, chip, tail, limit, scale;

    analog begin
        rp = q * `M_TWO_PI * f_q * inductance;
        chip = c1 * c2 / (c1 + c2) + cpar;
        tail = iu * (16 + code % 16) * pow(2, code / 16);
        limit = gain * tail;
        scale = vs_ref * pow(tail / iref, exponent);

        // Sensor and chip capacitance
        V(coil) <+ inductance * ddt(I(coil));
        I(core) <+ V(core) / rp + (capacitance + chip) * ddt(V(core));

        // Core current out of TANK, whose describing function is the negative conductance G(A, I)
        I(core) <+ -limit * tanh(V(core) / scale);
    end
endmodule
