// Loop filter model

`include "constants.vams"
`include "disciplines.vams"

module loop_filter(vctrl, zero, vss);
    inout vctrl, zero, vss;
    electrical vctrl, zero, vss;

    // Zero branch and the whole capacitance on vctrl
    parameter real r = 8.1e3 from (0:inf);
    parameter real c1 = 19e-12 from (0:inf);
    parameter real c2 = 0.48e-12 from [0:inf);

    analog begin
        I(vctrl, zero) <+ V(vctrl, zero) / r;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));
    end
endmodule
