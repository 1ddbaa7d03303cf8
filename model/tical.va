// TICAL op-amp, behavioural model fitted per corner by the model bench
`include "constants.vams"
`include "disciplines.vams"

module tical_amp(inp, inn, outp, outn, vcm, vdd, vss);
    inout inp, inn, outp, outn, vcm, vdd, vss;
    electrical inp, inn, outp, outn, vcm, vdd, vss;

    // further pole, stage-1 outputs and Miller nodes, one a side
    electrical up, un, xp, xn, zp, zn;

    // input pair
    parameter real cin = 0.2e-12 from [0:inf);
    parameter real gm1 = 4e-3 from (0:inf);
    parameter real gm3 = 0 from [0:inf);

    // further pole ahead of stage 1
    parameter real g3 = 1e-3 from (0:inf);
    parameter real c3 = 1e-18 from [0:inf);

    // stage-1 node and Miller integrator
    parameter real g1 = 1e-5 from (0:inf);
    parameter real c1 = 0.2e-12 from [0:inf);
    parameter real cc = 1.6e-12 from (0:inf);
    parameter real rz = 500 from (0:inf);

    // stage 2
    parameter real gm2 = 10e-3 from (0:inf);
    parameter real g2 = 1e-4 from (0:inf);
    parameter real c2 = 0.5e-12 from [0:inf);

    // supply coupling, input-referred, and the supply it is taken about
    parameter real kps = 0;
    parameter real vsupply = 1.8;

    // input-referred differential noise: white density (V^2/Hz) and flicker corner
    parameter real white = 0 from [0:inf);
    parameter real corner = 0 from [0:inf);

    real vd, ud, stage1;

    analog begin
        vd = V(inp, inn) + kps * (V(vdd, vss) - vsupply);

        // input capacitance
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // further pole, with the input noise split between the two sides
        I(up, vss) <+ g3 * (V(up, vss) - vd / 2) + c3 * ddt(V(up, vss));
        I(un, vss) <+ g3 * (V(un, vss) + vd / 2) + c3 * ddt(V(un, vss));
        I(up, vss) <+ white_noise(g3 * g3 * white / 2, "white");
        I(un, vss) <+ white_noise(g3 * g3 * white / 2, "white");
        I(up, vss) <+ flicker_noise(g3 * g3 * white * corner / 2, 1, "flicker");
        I(un, vss) <+ flicker_noise(g3 * g3 * white * corner / 2, 1, "flicker");

        // stage 1, the pair's difference current with its cubic term
        ud = V(up, un);
        stage1 = gm1 * ud - gm3 * ud * ud * ud;
        I(xp, vss) <+ stage1 / 2 + g1 * V(xp, vss) + c1 * ddt(V(xp, vss));
        I(xn, vss) <+ -stage1 / 2 + g1 * V(xn, vss) + c1 * ddt(V(xn, vss));

        // Miller integrator with its nulling resistor
        I(xp, zp) <+ V(xp, zp) / rz;
        I(xn, zn) <+ V(xn, zn) / rz;
        I(zp, outp) <+ cc * ddt(V(zp, outp));
        I(zn, outn) <+ cc * ddt(V(zn, outn));

        // stage 2, inverting, about the common-mode reference
        I(outp, vss) <+ gm2 * V(xp, vss) + g2 * (V(outp, vss) - V(vcm, vss)) + c2 * ddt(V(outp, vss));
        I(outn, vss) <+ gm2 * V(xn, vss) + g2 * (V(outn, vss) - V(vcm, vss)) + c2 * ddt(V(outn, vss));
    end
endmodule
