`include "constants.vams"
`include "disciplines.vams"

// code inputs pass through a smooth step, since OpenVAF has no events
`define LEVEL(v, th, w) (0.5 * (1 + tanh(((v) - (th)) / (w))))

module zifamp_ota_va(vdd, vss, gp, gn, outp, outn, vcmref, half, t5, t4, t3, t2, t1, t0, g16);
    inout vdd, vss, gp, gn, outp, outn, vcmref, half, t5, t4, t3, t2, t1, t0, g16;
    electrical vdd, vss, gp, gn, outp, outn, vcmref, half, t5, t4, t3, t2, t1, t0, g16;
    electrical x1, x2, z1, z2, s1, s2, cm;

    // stage 1
    parameter real gm1 = 1.66e-3 from (0:inf);
    parameter real cdg1 = 0.99e-12 from [0:inf);
    parameter real r1 = 1.5e6 from (0:inf);
    parameter real c1 = 0.3e-12 from [0:inf);
    parameter real gx = 0.1e-3 from (0:inf);
    parameter real vx = 0.42;

    // miller compensation: cc always, ccw through a switch of rw that opens while g16 is high
    parameter real cc = 1.18e-12 from (0:inf);
    parameter real ccw = 2.91e-12 from [0:inf);
    parameter real rw = 20 from (0:inf);
    parameter real rz = 300 from (0:inf);

    // the switched plate's capacitance to ground and to x, which the open switch leaves on the miller node
    parameter real cws = 0 from [0:inf);
    parameter real cwx = 0 from [0:inf);

    // stage 2's gate-drain capacitance and the wiring between its gate and drain, across it directly
    parameter real cx = 0.09e-12 from [0:inf);

    // stage 2
    parameter real gm2 = 6.3e-3 from (0:inf);
    parameter real cdg2 = 0.82e-12 from [0:inf);
    parameter real r2 = 20e3 from (0:inf);
    parameter real cout = 0.5e-12 from [0:inf);

    // output common-mode loop
    parameter real fcm = 0.3e6 from (0:inf);

    // input offset and noise
    parameter real vos = 0;
    parameter real vn = 6e-9 from [0:inf);
    parameter real fcorner = 100e3 from [0:inf);

    // trim, each step in lsb
    parameter real lsb = 0.5e-3 from (0:inf);
    parameter real step0 = 1;
    parameter real step1 = 2;
    parameter real step2 = 4;
    parameter real step3 = 8;
    parameter real step4 = 16;
    parameter real stephalf = 0.5;
    parameter real vsmooth = 0.02 from (0:inf);

    real vth, sign, magnitude, vtrim, vin, vxcm, vocm, gw;

    analog begin
        vth = V(vdd, vss) / 2;

        // trim code
        sign = 2 * `LEVEL(V(t5, vss), vth, vsmooth) - 1;
        magnitude = step4 * `LEVEL(V(t4, vss), vth, vsmooth)
                  + step3 * `LEVEL(V(t3, vss), vth, vsmooth)
                  + step2 * `LEVEL(V(t2, vss), vth, vsmooth)
                  + step1 * `LEVEL(V(t1, vss), vth, vsmooth)
                  + step0 * `LEVEL(V(t0, vss), vth, vsmooth)
                  - stephalf * `LEVEL(V(half, vss), vth, vsmooth);
        vtrim = sign * lsb * magnitude;

        // stage 1: the pair, its load resistance, and the load's diode holding the common mode
        vin = V(gp, gn) + vos + vtrim;
        vxcm = (V(x1, vss) + V(x2, vss)) / 2;
        // cdg1 and cdg2 are the devices' drain transcapacitances. They delay each stage's current by cdg/gm,
        // 0.6 ns for the pair at tt, which adds gain and phase lag near the unity-gain frequency.
        I(x1, x2) <+ gm1 / 2 * vin - ddt(cdg1 / 2 * vin);
        I(x1, vss) <+ (V(x1, vss) - vx) / r1 + gx * (vxcm - vx) + ddt(c1 * V(x1, vss));
        I(x2, vss) <+ (V(x2, vss) - vx) / r1 + gx * (vxcm - vx) + ddt(c1 * V(x2, vss));

        // input noise, referred to stage 1's output current
        I(x1, x2) <+ white_noise(gm1 * gm1 / 4 * vn * vn, "white");
        I(x1, x2) <+ flicker_noise(gm1 * gm1 / 4 * vn * vn * fcorner, 1, "flicker");

        // miller capacitors with their zero resistors; an open switch leaves its plate on 1 Gohm
        gw = (1 - `LEVEL(V(g16, vss), vth, vsmooth)) / rw + 1e-9;
        I(x1, z1) <+ ddt(cc * V(x1, z1));
        I(s1, z1) <+ ddt(ccw * V(s1, z1));
        I(x1, s1) <+ gw * V(x1, s1);
        // the plate and string loads are referred to ground, because on a branch to vss OpenVAF's code moved
        // the ac response even with the capacitance at zero
        I(s1) <+ ddt(cws * V(s1));
        I(x1, s1) <+ ddt(cwx * V(x1, s1));
        I(z1, outn) <+ V(z1, outn) / rz;
        I(x2, z2) <+ ddt(cc * V(x2, z2));
        I(s2, z2) <+ ddt(ccw * V(s2, z2));
        I(x2, s2) <+ gw * V(x2, s2);
        I(s2) <+ ddt(cws * V(s2));
        I(x2, s2) <+ ddt(cwx * V(x2, s2));
        I(z2, outp) <+ V(z2, outp) / rz;
        I(x1, outn) <+ ddt(cx * V(x1, outn));
        I(x2, outp) <+ ddt(cx * V(x2, outp));

        // stage 2, each side driven by the opposite stage-1 output
        I(outn, vss) <+ gm2 * (V(x1, vss) - vx) - ddt(cdg2 * V(x1, vss))
                      + (V(outn, vss) - V(cm, vss)) / r2 + ddt(cout * V(outn, vss));
        I(outp, vss) <+ gm2 * (V(x2, vss) - vx) - ddt(cdg2 * V(x2, vss))
                      + (V(outp, vss) - V(cm, vss)) / r2 + ddt(cout * V(outp, vss));

        // common-mode loop, an integrator with unity gain at fcm
        vocm = (V(outp, vss) + V(outn, vss)) / 2;
        I(cm, vss) <+ 1e-6 * (ddt(V(cm, vss)) / (2 * `M_PI * fcm) - V(vcmref, vss) + vocm);
    end
endmodule

module zifamp_fbnet_va(vdd, vss, inp, inn, gp, gn, outp, outn, sh, g16);
    inout vdd, vss, inp, inn, gp, gn, outp, outn, sh, g16;
    electrical vdd, vss, inp, inn, gp, gn, outp, outn, sh, g16;
    electrical loadp, loadn;

    // rf and rf16 from each output to the ota input at gain 4 and 16, each with its gain switch
    parameter real rin = 1e3 from (0:inf);
    parameter real rf = 4e3 from (0:inf);
    parameter real rf16 = 16e3 from (0:inf);
    parameter real ron = 45 from (0:inf);
    parameter real roff = 1e12 from (0:inf);
    parameter real vsmooth = 0.02 from (0:inf);

    // the strings' capacitance as each output sees it, behind a resistance, at gain 4 and at gain 16
    parameter real cnet = 0 from [0:inf);
    parameter real rnet = 4e3 from (0:inf);
    parameter real cnet16 = 0 from [0:inf);
    parameter real rnet16 = 5e3 from (0:inf);

    real gsh, high, gf, gload, cload;

    analog begin
        high = `LEVEL(V(g16, vss), V(vdd, vss) / 2, vsmooth);
        gf = (1 - high) / rf + high / rf16;
        I(inp, gp) <+ V(inp, gp) / rin + white_noise(4 * `P_K * $temperature / rin, "rin");
        I(inn, gn) <+ V(inn, gn) / rin + white_noise(4 * `P_K * $temperature / rin, "rin");
        I(gp, outp) <+ V(gp, outp) * gf + white_noise(4 * `P_K * $temperature * gf, "rf");
        I(gn, outn) <+ V(gn, outn) * gf + white_noise(4 * `P_K * $temperature * gf, "rf");

        // output load of the strings, noiseless because rf already carries their noise
        gload = (1 - high) / rnet + high / rnet16;
        cload = (1 - high) * cnet + high * cnet16;
        I(outp, loadp) <+ V(outp, loadp) * gload;
        I(outn, loadn) <+ V(outn, loadn) * gload;
        I(loadp) <+ cload * ddt(V(loadp));
        I(loadn) <+ cload * ddt(V(loadn));

        // input short for detection
        gsh = `LEVEL(V(sh, vss), V(vdd, vss) / 2, vsmooth) / ron + 1 / roff;
        I(gp, gn) <+ gsh * V(gp, gn);
    end
endmodule

module zifamp_comp_va(vdd, vss, clk, chop, inp, inn, q);
    inout vdd, vss, clk, chop, inp, inn, q;
    electrical vdd, vss, clk, chop, inp, inn, q;
    electrical held, state;

    parameter real vos = 0;
    parameter real tau = 1e-9 from (0:inf);
    parameter real vres = 10e-6 from (0:inf);
    parameter real vsmooth = 0.02 from (0:inf);

    real decision, on, crossed;

    // the input is held from the rising clock edge, where the StrongARM latches, and q takes the decision on
    // the held input while clk is high and keeps it while clk is low. Without the hold q would follow the
    // input for the whole high phase. chop crosses the inputs ahead of the pair, so vos stays put
    analog begin
        on = `LEVEL(V(clk, vss), V(vdd, vss) / 2, vsmooth);
        crossed = 1 - 2 * `LEVEL(V(chop, vss), V(vdd, vss) / 2, vsmooth);
        I(held, vss) <+ 1e-6 * (tau * ddt(V(held, vss)) - (1 - on + 1e-9) * (crossed * V(inp, inn) - V(held, vss)));
        decision = V(vdd, vss) * `LEVEL(V(held, vss), vos, vres);
        I(state, vss) <+ 1e-6 * (tau * ddt(V(state, vss)) - (on + 1e-9) * (decision - V(state, vss)));
        V(q, vss) <+ V(state, vss);
    end
endmodule
