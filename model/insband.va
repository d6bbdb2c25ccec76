`include "constants.vams"
`include "disciplines.vams"

// a mode's value, blended between the bands by the band pin and between the band and its
// fine-tune neighbour by the ft pin
`define MODE(lb, hb, lft, hft) ((1 - u) * ((lb) + w * ((hb) - (lb))) + u * ((lft) + w * ((hft) - (lft))))

module insband(rfin, rfout, band, ft, vdd, vss);
    inout rfin, rfout, band, ft, vdd, vss;
    electrical rfin, rfout, band, ft, vdd, vss;
    electrical gate, d;

    branch (rfin, gate) loop;
    branch (d, vss) coil;

    // input loop: series r, l and c, whose capacitor voltage drives gm
    parameter real rin_lb = 50 from (0:inf);
    parameter real rin_hb = 50 from (0:inf);
    parameter real rin_lft = 50 from (0:inf);
    parameter real rin_hft = 50 from (0:inf);
    parameter real lin_lb = 13n from (0:inf);
    parameter real lin_hb = 13n from (0:inf);
    parameter real lin_lft = 13n from (0:inf);
    parameter real lin_hft = 13n from (0:inf);
    parameter real cin_lb = 2.4p from (0:inf);
    parameter real cin_hb = 0.5p from (0:inf);
    parameter real cin_lft = 2.4p from (0:inf);
    parameter real cin_hft = 2.4p from (0:inf);

    // transconductance and its compression voltage
    parameter real gm_lb = 0.1 from [0:inf);
    parameter real gm_hb = 0.1 from [0:inf);
    parameter real gm_lft = 0.1 from [0:inf);
    parameter real gm_hft = 0.1 from [0:inf);
    parameter real vgm_lb = 0.3 from (0:inf);
    parameter real vgm_hb = 0.3 from (0:inf);
    parameter real vgm_lft = 0.3 from (0:inf);
    parameter real vgm_hft = 0.3 from (0:inf);

    // drain tank: parallel r, l and c
    parameter real rt_lb = 100 from (0:inf);
    parameter real rt_hb = 100 from (0:inf);
    parameter real rt_lft = 100 from (0:inf);
    parameter real rt_hft = 100 from (0:inf);
    parameter real lt_lb = 2.6n from (0:inf);
    parameter real lt_hb = 2.6n from (0:inf);
    parameter real lt_lft = 2.6n from (0:inf);
    parameter real lt_hft = 2.6n from (0:inf);
    parameter real ct_lb = 12p from (0:inf);
    parameter real ct_hb = 2.4p from (0:inf);
    parameter real ct_lft = 16.6p from (0:inf);
    parameter real ct_hft = 4.4p from (0:inf);

    // output stage: open-circuit gain from d, output resistance, compression voltage at d
    parameter real aout_lb = 0.8 from [0:inf);
    parameter real aout_hb = 0.8 from [0:inf);
    parameter real aout_lft = 0.8 from [0:inf);
    parameter real aout_hft = 0.8 from [0:inf);
    parameter real rout_lb = 15 from (0:inf);
    parameter real rout_hb = 15 from (0:inf);
    parameter real rout_lft = 15 from (0:inf);
    parameter real rout_hft = 15 from (0:inf);
    parameter real vout_lb = 0.7 from (0:inf);
    parameter real vout_hb = 0.7 from (0:inf);
    parameter real vout_lft = 0.7 from (0:inf);
    parameter real vout_hft = 0.7 from (0:inf);

    // noise: input series voltage (V^2/Hz), drain and output currents (A^2/Hz)
    parameter real nin_lb = 0 from [0:inf);
    parameter real nin_hb = 0 from [0:inf);
    parameter real nin_lft = 0 from [0:inf);
    parameter real nin_hft = 0 from [0:inf);
    parameter real nd_lb = 0 from [0:inf);
    parameter real nd_hb = 0 from [0:inf);
    parameter real nd_lft = 0 from [0:inf);
    parameter real nd_hft = 0 from [0:inf);
    parameter real nout_lb = 0 from [0:inf);
    parameter real nout_hb = 0 from [0:inf);
    parameter real nout_lft = 0 from [0:inf);
    parameter real nout_hft = 0 from [0:inf);

    // width of the band and ft blends about vdd/2
    parameter real vblend = 0.02 from (0:inf);

    real w, u, rin, lin, cin, gm, vgm, rt, lt, ct, aout, rout, vout, nin, nd, nout;

    analog begin
        w = 0.5 * (1 + tanh((V(band, vss) - 0.5 * V(vdd, vss)) / vblend));
        u = 0.5 * (1 + tanh((V(ft, vss) - 0.5 * V(vdd, vss)) / vblend));
        rin = `MODE(rin_lb, rin_hb, rin_lft, rin_hft);
        lin = `MODE(lin_lb, lin_hb, lin_lft, lin_hft);
        cin = `MODE(cin_lb, cin_hb, cin_lft, cin_hft);
        gm = `MODE(gm_lb, gm_hb, gm_lft, gm_hft);
        vgm = `MODE(vgm_lb, vgm_hb, vgm_lft, vgm_hft);
        rt = `MODE(rt_lb, rt_hb, rt_lft, rt_hft);
        lt = `MODE(lt_lb, lt_hb, lt_lft, lt_hft);
        ct = `MODE(ct_lb, ct_hb, ct_lft, ct_hft);
        aout = `MODE(aout_lb, aout_hb, aout_lft, aout_hft);
        rout = `MODE(rout_lb, rout_hb, rout_lft, rout_hft);
        vout = `MODE(vout_lb, vout_hb, vout_lft, vout_hft);
        nin = `MODE(nin_lb, nin_hb, nin_lft, nin_hft);
        nd = `MODE(nd_lb, nd_hb, nd_lft, nd_hft);
        nout = `MODE(nout_lb, nout_hb, nout_lft, nout_hft);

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
