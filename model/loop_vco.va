// Oscillator and divider model for the settling run

`include "constants.vams"
`include "disciplines.vams"

module loop_vco(vctrl, rst, i, q, age, fb);
    input vctrl, rst;
    inout i, q, age;
    output fb;
    electrical vctrl, rst, i, q, age, fb;

    // Fitted tuning curve, oscillator frequency in Hz against vctrl in V
    parameter real c0 = 6.4e9;
    parameter real c1 = 0;
    parameter real c2 = 0;
    parameter real c3 = 0;
    parameter real vmin = 0.3;
    parameter real vmax = 0.9;
    parameter real divide = 32 from (0:inf);
    parameter real phase0 = 0;
    parameter real vdd = 1.2 from (0:inf);
    parameter real settling = 0.05 from (0:1);
    parameter real hold_gain = 40 from (0:inf);
    parameter real scale = 1e-9 from (0:inf);

    // Divider chain delay, fb rise time (20-80%) and drive, and the time fb is armed
    parameter real delay = 0.7e-9 from (0:inf);
    parameter real rise = 180e-12 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real arm = 4e-9 from (0:inf);

    real v, frequency, omega, held, pull, growth, rate, armed, theta, radius, delayed, sharpness;

    analog begin
        // Clamp vctrl to the fitted range, so the polynomial never runs wild
        v = V(vctrl);
        if (v < vmin)
            v = vmin;
        if (v > vmax)
            v = vmax;
        frequency = c0 + v * (c1 + v * (c2 + v * c3));
        omega = `M_TWO_PI * frequency / divide;

        // Hold the state at the start phase while the chain is in reset
        held = 0.5 * (1 + tanh(hold_gain * (V(rst) - 0.5 * vdd)));
        pull = 4 * omega * held;

        // Pull the state radius back to 1
        growth = settling * omega * (1 - V(i) * V(i) - V(q) * V(q));

        // Turn the state at the divided frequency
        // Trapezoidal steps of h turn it slow by (omega h)^2/12, at most 3e-4 at a 50 ps step,
        // which the loop takes up as a few mV on vctrl.
        I(i) <+ scale * (ddt(V(i)) + (1 - held) * omega * V(q) - growth * V(i) + pull * (V(i) - cos(phase0)));
        I(q) <+ scale * (ddt(V(q)) - (1 - held) * omega * V(i) - growth * V(q) + pull * (V(q) - sin(phase0)));

        // Arm fb a quarter period before its first rising edge
        // The chain's first fb edge can come more than one divided period after release, which a
        // state that starts turning at release can't give. fb is held low until age passes 1,
        // at arm after release, in the middle of a low phase, so the arming time never moves an
        // edge. age stops at 2 and is cleared in reset.
        rate = (2 - V(age)) / arm;
        if (rate > 1 / arm)
            rate = 1 / arm;
        I(age) <+ scale * (ddt(V(age)) - (1 - held) * rate + pull * V(age));
        armed = 0.5 * (1 + tanh(20 * (V(age) - 1)));

        // Delay the state by the chain delay as a rotation
        // The rotation is omega times the delay, which equals a true delay while omega holds still
        // for one delay. The loop moves omega far too little within 0.4 ns to shift fb by 1 ps.
        theta = omega * delay;
        radius = sqrt(V(i) * V(i) + V(q) * V(q));
        if (radius < 0.1)
            radius = 0.1;
        delayed = (V(i) * cos(theta) + V(q) * sin(theta)) / radius;

        // Square the delayed state into fb
        // The delayed state rises at omega through its crossing, and tanh passes 20-80% over
        // ln 4 of its argument, which sets the edge to the chain's measured rise time.
        sharpness = ln(4) / (omega * rise);
        I(fb) <+ (V(fb) - armed * 0.5 * vdd * (1 + tanh(sharpness * delayed))) / rout;
    end
endmodule
