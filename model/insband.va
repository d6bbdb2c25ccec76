`include "constants.vams"
`include "disciplines.vams"

// a band's value, blended between the bands by the band pin
`define MIX(low, high) ((low) + w * ((high) - (low)))

module insband(rfin, rfout, band, vdd, vss);
    inout rfin, rfout, band, vdd, vss;
    electrical rfin, rfout, band, vdd, vss;
    electrical gate, d;

    branch (rfin, gate) loop;
    branch (d, vss) coil;

    // input loop: series r, l and c, whose capacitor voltage drives gm
    parameter real rin_lb = 50 from (0:inf);
    parameter real rin_hb = 50 from (0:inf);
    parameter real lin_lb = 13n from (0:inf);
    parameter real lin_hb = 13n from (0:inf);
    parameter real cin_lb = 2.4p from (0:inf);
    parameter real cin_hb = 0.5p from (0:inf);

    // transconductance and its compression voltage
    parameter real gm_lb = 0.1 from [0:inf);
    parameter real gm_hb = 0.1 from [0:inf);
    parameter real vgm_lb = 0.3 from (0:inf);
    parameter real vgm_hb = 0.3 from (0:inf);

    // drain tank: parallel r, l and c
    parameter real rt_lb = 100 from (0:inf);
    parameter real rt_hb = 100 from (0:inf);
    parameter real lt_lb = 2.6n from (0:inf);
    parameter real lt_hb = 2.6n from (0:inf);
    parameter real ct_lb = 12p from (0:inf);
    parameter real ct_hb = 2.4p from (0:inf);

    // output stage: open-circuit gain from d, output resistance, compression voltage at d
    parameter real aout_lb = 0.8 from [0:inf);
    parameter real aout_hb = 0.8 from [0:inf);
    parameter real rout_lb = 15 from (0:inf);
    parameter real rout_hb = 15 from (0:inf);
    parameter real vout_lb = 0.7 from (0:inf);
    parameter real vout_hb = 0.7 from (0:inf);

    // noise: input series voltage (V^2/Hz), drain and output currents (A^2/Hz)
    parameter real nin_lb = 0 from [0:inf);
    parameter real nin_hb = 0 from [0:inf);
    parameter real nd_lb = 0 from [0:inf);
    parameter real nd_hb = 0 from [0:inf);
    parameter real nout_lb = 0 from [0:inf);
    parameter real nout_hb = 0 from [0:inf);

    // width of the band blend about vdd/2
    parameter real vblend = 0.02 from (0:inf);

    real w, rin, lin, cin, gm, vgm, rt, lt, ct, aout, rout, vout, nin, nd, nout;

    analog begin
        w = 0.5 * (1 + tanh((V(band, vss) - 0.5 * V(vdd, vss)) / vblend));
        rin = `MIX(rin_lb, rin_hb);
        lin = `MIX(lin_lb, lin_hb);
        cin = `MIX(cin_lb, cin_hb);
        gm = `MIX(gm_lb, gm_hb);
        vgm = `MIX(vgm_lb, vgm_hb);
        rt = `MIX(rt_lb, rt_hb);
        lt = `MIX(lt_lb, lt_hb);
        ct = `MIX(ct_lb, ct_hb);
        aout = `MIX(aout_lb, aout_hb);
        rout = `MIX(rout_lb, rout_hb);
        vout = `MIX(vout_lb, vout_hb);
        nin = `MIX(nin_lb, nin_hb);
        nd = `MIX(nd_lb, nd_hb);
        nout = `MIX(nout_lb, nout_hb);

        // input loop
        V(loop) <+ rin * I(loop) + ddt(lin * I(loop)) + white_noise(nin, "input");
        I(gate, vss) <+ ddt(cin * V(gate, vss));

        // gm into the tank
        I(d, vss) <+ gm * vgm * tanh(V(gate, vss) / vgm) + white_noise(nd, "drain");
        I(d, vss) <+ V(d, vss) / rt + ddt(ct * V(d, vss));
        I(d, vss) <+ white_noise(4 * `P_K * $temperature / rt, "tank");
        V(coil) <+ ddt(lt * I(coil));

        // output stage
        I(rfout, vss) <+ (V(rfout, vss) - aout * vout * tanh(V(d, vss) / vout)) / rout;
        I(rfout, vss) <+ white_noise(nout, "output");
    end
endmodule
