// Oscillator and divider model for the logic bench

`include "constants.vams"
`include "disciplines.vams"

module logic_vco(vctrl, rst, hold, band3, band2, band1, band0, amplitude, i, q, elapsed, arm, remaining, coarse, frequency);
    input vctrl, rst, hold, band3, band2, band1, band0, amplitude;
    inout i, q, elapsed;
    output arm, remaining, coarse, frequency;
    electrical vctrl, rst, hold, band3, band2, band1, band0, amplitude, i, q, elapsed, arm, remaining, coarse, frequency;

    // Fitted model, 1/f^2 in s^2 against the band bits, vctrl in V and the tank amplitude in V
    parameter real p0 = 1.88e-20;
    parameter real c0 = 6.1e-22;
    parameter real c1 = 1.22e-21;
    parameter real c2 = 2.44e-21;
    parameter real c3 = 4.88e-21;
    parameter real q1 = -2.29e-21;
    parameter real q2 = 0;
    parameter real q3 = 0;
    parameter real h = 2.64e-21;
    parameter real vmin = 0.2;
    parameter real vmax = 1.0;

    // Divider, release and edge settings
    parameter real divide = 32 from (0:inf);
    parameter real nominal = 200e6 from (0:inf);
    parameter real phase0 = 0;
    parameter real arm_time = 1e-9 from (0:inf);
    parameter real horizon = 1.2e-9 from (0:inf);
    parameter real vdd = 1.2 from (0:inf);
    parameter real settling = 0.05 from (0:1);
    parameter real hold_gain = 40 from (0:inf);
    parameter real scale = 1e-9 from (0:inf);
    parameter real step = 0 from [0:inf);

    real v, inverse, omega, omega0, offset, held, pull, growth, turns, angle, left;
    integer near;

    analog begin
        // Clamp vctrl to the fitted range
        v = V(vctrl);
        if (v < vmin)
            v = vmin;
        if (v > vmax)
            v = vmax;

        // Oscillator frequency from the band bits, vctrl and amplitude
        inverse = p0 + (c0 * V(band0) + c1 * V(band1) + c2 * V(band2) + c3 * V(band3)) / vdd
                  + v * (q1 + v * (q2 + v * q3)) + h * V(amplitude);
        if (inverse < 1e-22)
            inverse = 1e-22;
        V(frequency) <+ 1e-9 / sqrt(inverse);
        omega = `M_TWO_PI / (divide * sqrt(inverse));
        omega0 = `M_TWO_PI * nominal;
        offset = omega - omega0;

        // Pre-warp the offset for trapezoidal steps of the transient's maximum step
        // Steps of h turn the state by 2 atan(offset h/2), short by (offset h)^2/12 of the offset.
        if (step > 0)
            offset = 2 / step * tan(offset * step / 2);

        // Hold the chain while rst is high
        held = 0.5 * (1 + tanh(hold_gain * (V(rst) - 0.5 * vdd)));

        // Count the time since release in ns
        // elapsed grows at exactly 1 ns a ns, which trapezoidal steps follow at any step. Its charge
        // is scaled by 1 - held, so while the chain is held a pull far stiffer than any step sets it
        // to 0 from up to 1e5 ns. The current that trap carries over from that step alternates
        // through the hold, the pull keeps its effect below a few fs, and chain_rst's breakpoint at
        // release restarts the integration without it.
        I(elapsed) <+ scale * (ddt((1 - held) * V(elapsed)) - 1e9 * (1 - held) + 1e20 * held * V(elapsed));

        // Turn the state at the divided frequency's offset from nominal
        // The nominal rotation comes from elapsed, so the state turns by a few percent of the
        // divided frequency at most and the step error of its integration stays negligible.
        // While the chain is held, the state is pulled to (1, 0) at twice the inverse maximum
        // step, which trapezoidal steps follow without ringing.
        pull = step > 0 ? 2 / step : 1e10;
        growth = settling * omega0 * (1 - V(i) * V(i) - V(q) * V(q));
        I(i) <+ scale * (ddt(V(i)) + (1 - held) * (offset * V(q) - growth * V(i)) + pull * held * (V(i) - 1));
        I(q) <+ scale * (ddt(V(q)) - (1 - held) * (offset * V(i) + growth * V(q)) + pull * held * V(q));

        // Time left to the next rising edge of fb
        // fb rises as the divided phase passes 3 pi/2.
        turns = nominal * V(elapsed) * 1e-9;
        angle = phase0 + `M_TWO_PI * (turns - floor(turns)) + atan2(V(q), V(i));
        left = 1.5 * `M_PI - angle;
        left = left - `M_TWO_PI * floor(left / `M_TWO_PI);
        if (left < 0)
            left = 0;

        // Arm the edge within the horizon before it
        // A oneshot started by arm counts out the time left and ends on a breakpoint of its own, so
        // fb rises on time without short steps. The horizon is longer than the maximum step, so a
        // time point falls in it, and nothing is armed before arm_time after release. While hold is
        // high the logic only counts fb, so coarse marks the window instead and saves the oneshot's
        // breakpoints. remaining stays at 0 outside the window, because XSPICE takes a moving
        // oneshot input as unconverged and iterates about three times more.
        near = held < 0.5 && V(elapsed) > 1e9 * arm_time && left / omega < horizon;
        if (near && V(hold) < 0.5 * vdd) begin
            V(arm) <+ vdd;
            V(remaining) <+ 1e9 * left / omega;
        end else begin
            V(arm) <+ 0;
            V(remaining) <+ 0;
        end
        if (near && V(hold) >= 0.5 * vdd)
            V(coarse) <+ vdd;
        else
            V(coarse) <+ 0;
    end
endmodule
