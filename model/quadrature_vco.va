// Quadrature VCO model

`include "constants.vams"
`include "disciplines.vams"

module quadrature_vco(vctrl, i, q, out);
    input vctrl;
    output i, q, out;
    electrical vctrl, i, q, out;

    parameter real f0 = 6.4e9 from (0:inf);
    parameter real v0 = 0.6;
    parameter real kvco = 250e6 from [0:inf);
    parameter real vdd = 1.2 from (0:inf);
    parameter real settling = 0.05 from (0:1);
    parameter real sharpness = 4 from (0:inf);
    parameter real scale = 1e-12 from (0:inf);
    parameter real step = 0 from [0:inf);

    real omega, growth;

    analog begin
        omega = `M_TWO_PI * (f0 + kvco * (V(vctrl) - v0));

        // Pre-warp for trapezoidal integration at a fixed step
        // Trapezoidal steps of h turn the state by 2 atan(omega h/2), so the model runs slow by
        // (omega h)^2/12 unless step is set to the transient's maximum step.
        if (step > 0)
            omega = 2 / step * tan(omega * step / 2);

        // Pull the state radius back to 1
        growth = settling * `M_TWO_PI * f0 * (1 - V(i) * V(i) - V(q) * V(q));

        // Integrate the rotation on the state nodes
        // Currents are scaled down so that they sit well inside the simulator's tolerances.
        I(i) <+ scale * (ddt(V(i)) + omega * V(q) - growth * V(i));
        I(q) <+ scale * (ddt(V(q)) - omega * V(i) - growth * V(q));

        // Square up the in-phase state without an event
        V(out) <+ 0.5 * vdd * (1 + tanh(sharpness * V(i)));
    end
endmodule
