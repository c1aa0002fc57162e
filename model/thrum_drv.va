`include "disciplines.vams"

// one side of one stage, referred to ground: port currents as large-signal y-parameters at the
// carrier. f_in, q_in, f_fw and q_fw are odd polynomials in the input voltage, so their first
// harmonic at amplitude a is g1 + 3/4 g3 a^2 + 5/8 g5 a^4 (and c0 + c2 a^2/4 + c4 a^4/8)

module thrum_stage(in, out, ref);
    inout in, out, ref;
    electrical in, out, ref;

    // input conductance and charge
    parameter real gin1 = 0.0;
    parameter real gin3 = 0.0;
    parameter real gin5 = 0.0;
    parameter real cin0 = 0.0;
    parameter real cin2 = 0.0;
    parameter real cin4 = 0.0;

    // transconductance and forward charge
    parameter real gm1 = 0.0;
    parameter real gm3 = 0.0;
    parameter real gm5 = 0.0;
    parameter real cm0 = 0.0;
    parameter real cm2 = 0.0;
    parameter real cm4 = 0.0;

    // reverse and output admittance, linear
    parameter real gr = 0.0;
    parameter real cr = 0.0;
    parameter real gout = 0.0;
    parameter real cout = 0.0;

    real v1, v2, v3, v5;
    real f_in, q_in, f_fw, q_fw;

    analog begin
        v1 = V(in, ref);
        v2 = V(out, ref);

        // pow() of a negative base is undefined, so the odd powers are products
        v3 = v1 * v1 * v1;
        v5 = v3 * v1 * v1;
        f_in = gin1 * v1 + gin3 * v3 + gin5 * v5;
        q_in = cin0 * v1 + cin2 * v3 / 3 + cin4 * v5 / 5;
        f_fw = gm1 * v1 + gm3 * v3 + gm5 * v5;
        q_fw = cm0 * v1 + cm2 * v3 / 3 + cm4 * v5 / 5;

        I(in, ref) <+ f_in + ddt(q_in) + gr * v2 + ddt(cr * v2);
        I(out, ref) <+ f_fw + ddt(q_fw) + gout * v2 + ddt(cout * v2);
    end
endmodule
