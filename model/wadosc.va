`include "disciplines.vams"

module wadosc_ring(p1, p2, p3, kick, vss);
    inout p1, p2, p3, kick, vss;
    electrical p1, p2, p3, kick, vss;

    // stage load and node capacitance
    parameter real r = 551e3 from (0:inf);
    parameter real c = 400e-15 from (0:inf);
    parameter real vr = 1.2;

    // stage current
    parameter real ib = 1e-6 from (0:inf);
    parameter real vc = 0.5;
    parameter real vs = 0.1 from (0:inf);
    parameter real vd = 0.1 from (0:inf);

    // kick conductance per volt of kick
    parameter real gk = 50e-6 from [0:inf);

    analog function real stage;
        input vin, vout, ib, vc, vs, vd;
        real vin, vout, ib, vc, vs, vd;
        stage = ib * (1 + tanh((vin - vc) / vs)) * tanh(vout / vd);
    endfunction

    analog begin
        I(p1, vss) <+ c * ddt(V(p1, vss)) - (vr - V(p1, vss)) / r
                      + stage(V(p3, vss), V(p1, vss), ib, vc, vs, vd);
        I(p2, vss) <+ c * ddt(V(p2, vss)) - (vr - V(p2, vss)) / r
                      + stage(V(p1, vss), V(p2, vss), ib, vc, vs, vd);
        I(p3, vss) <+ c * ddt(V(p3, vss)) - (vr - V(p3, vss)) / r
                      + stage(V(p2, vss), V(p3, vss), ib, vc, vs, vd);

        I(p1, vss) <+ gk * V(kick, vss) * V(p1, vss);
    end
endmodule
