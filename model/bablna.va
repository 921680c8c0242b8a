// bablna macromodel

`include "constants.vams"
`include "disciplines.vams"

module bablna(rf_in, rf_out, vss);
inout rf_in, rf_out, vss;
electrical rf_in, rf_out, vss;
electrical bias1, ndec, ndb, servo, b1, b1i, c1, b2, b2i, nb, nbl, e2, e2j, c2, nl3, vccl3, vcc, vfeed, vdamp, b3, c3, e3, e3j;
electrical l1n1, l1n2, l1n3, l2n1, l2n2, l2n3, l3n1, l3n2, l3n3;

// Sections below are those of "Mathematical modelling of the LC-ladder and
// capacitive shunt-shunt feedback LNA topology" (Weststrate and Sinha).

// ladder, section 2.1: C1, L1 to bias1 with C_dec and its damping, L2 to the first base
parameter real cpad = 170f from [0:inf);
parameter real l1 = 3.5n from (0:inf);
parameter real l2 = 0.8n from (0:inf);
parameter real cdec = 5p from [0:inf);
parameter real rdec = 55m from (0:inf);
parameter real rdb = 95 from (0:inf);
parameter real cdb = 10p from [0:inf);

// bias: Q1's servo, a transconductance from c1 into bias1 with one pole
parameter real gservo = 0.6m from [0:inf);
parameter real fservo = 60M from (0:inf);

// first stage, sections 2.1 and 2.2
parameter real rb1 = 7 from (0:inf);
parameter real cpi1 = 75f from [0:inf);
parameter real cbc = 130f from [0:inf);
parameter real gm1 = 32m from (0:inf);
parameter real k2_1 = 17 from (-inf:inf);
parameter real k3_1 = 160 from (-inf:inf);
parameter real beta1 = 800 from (0:inf);
parameter real rl1 = 250 from (0:inf);
parameter real cl = 40f from [0:inf);
parameter real rser1 = 2 from [0:inf);
parameter real ic1 = 0.9m from (0:inf);

// second stage, section 2.3, behind CC2 and fed through R_f2 from the mirror
parameter real cc2 = 1.95p from (0:inf);
parameter real rf2 = 3k from (0:inf);
parameter real rnb = 700 from (0:inf);
parameter real lnb = 17u from (0:inf);
parameter real cnb = 1p from [0:inf);
parameter real gnb = 0.2m from [0:inf);
parameter real rb2 = 4 from (0:inf);
parameter real cpi2 = 70f from [0:inf);
parameter real cmu2 = 30f from [0:inf);
parameter real cb2 = 20f from [0:inf);
parameter real ic2 = 6m from (0:inf);
parameter real nvt2 = 26m from (0:inf);
parameter real rser2 = 2 from (0:inf);
parameter real beta2 = 750 from (0:inf);
parameter real re2 = 6.5 from (0:inf);
parameter real cc2x = 80f from [0:inf);
parameter real rs3 = 12 from (0:inf);
parameter real l3 = 1n from (0:inf);
parameter real rl3 = 75 from (0:inf);
parameter real cl3 = 26p from [0:inf);

// follower, an exponential emitter junction at its quiescent current
parameter real cc3 = 1.95p from (0:inf);
parameter real rb3 = 1.5k from (0:inf);
parameter real cpi3 = 30f from [0:inf);
parameter real cmu3 = 10f from [0:inf);
parameter real cb3 = 20f from [0:inf);
parameter real iq3 = 3m from (0:inf);
parameter real nvt3 = 26m from (0:inf);
parameter real rser3 = 3 from (0:inf);
parameter real beta3 = 750 from (0:inf);
parameter real ce3 = 40f from [0:inf);
parameter real rpd = 183 from (0:inf);
parameter real cout = 9.8p from (0:inf);
parameter real co = 70f from [0:inf);

// supply: decoupling and the feed of the testbench
parameter real rfeed = 0.5 from (0:inf);
parameter real lfeed = 0.5n from (0:inf);
parameter real rc3 = 20 from (0:inf);
parameter real cdc3 = 10p from [0:inf);
parameter real cdamp = 29p from [0:inf);
parameter real rdamp = 3 from (0:inf);

// lumped coil of Q 5, as ip/coil.sp, scaled by its inductance at 5.5 GHz
`define COIL_CORE 1.3423
`define COIL_SERIES 1.9773
`define COIL_SKIN1_R 29.560
`define COIL_SKIN1_L 0.29804
`define COIL_SKIN2_R 5.8034
`define COIL_SKIN2_L 0.26049

real kt4, lcore1, lcore2, lcore3, v1, i1, total1, vj2, i2, vj3, ie3;
branch (l1n2, l1n3) l1skin1, l1rskin1;
branch (l1n3, bias1) l1skin2, l1rskin2;
branch (l2n2, l2n3) l2skin1, l2rskin1;
branch (l2n3, b1) l2skin2, l2rskin2;
branch (vccl3, l3n1) l3core;
branch (l3n2, l3n3) l3skin1, l3rskin1;
branch (l3n3, nl3) l3skin2, l3rskin2;
branch (vfeed, vss) feed;
branch (nbl, vss) nbcoil;

analog begin
    kt4 = 4 * `P_K * $temperature;
    lcore1 = l1 / `COIL_CORE;
    lcore2 = l2 / `COIL_CORE;
    lcore3 = l3 / `COIL_CORE;

    // pad capacitance and L1 to the decoupled bias node
    I(rf_in, vss) <+ cpad * ddt(V(rf_in, vss));
    V(rf_in, l1n1) <+ lcore1 * ddt(I(rf_in, l1n1));
    I(l1n1, l1n2) <+ V(l1n1, l1n2) / (`COIL_SERIES * lcore1 / 1n)
        + white_noise(kt4 / (`COIL_SERIES * lcore1 / 1n), "l1");
    V(l1skin1) <+ `COIL_SKIN1_L * lcore1 * ddt(I(l1skin1));
    I(l1rskin1) <+ V(l1rskin1) / (`COIL_SKIN1_R * lcore1 / 1n)
        + white_noise(kt4 / (`COIL_SKIN1_R * lcore1 / 1n), "l1");
    V(l1skin2) <+ `COIL_SKIN2_L * lcore1 * ddt(I(l1skin2));
    I(l1rskin2) <+ V(l1rskin2) / (`COIL_SKIN2_R * lcore1 / 1n)
        + white_noise(kt4 / (`COIL_SKIN2_R * lcore1 / 1n), "l1");
    I(bias1, ndec) <+ V(bias1, ndec) / rdec + white_noise(kt4 / rdec, "cdec");
    I(ndec, vss) <+ cdec * ddt(V(ndec, vss));
    I(bias1, ndb) <+ V(bias1, ndb) / rdb + white_noise(kt4 / rdb, "rdb");
    I(ndb, vss) <+ cdb * ddt(V(ndb, vss));

    // Q1's servo. The node servo follows c1 behind the pole, and the servo's
    // current into bias1 follows servo. Every node of the model sits at zero at
    // the operating point, so the servo adds no DC.
    I(servo, vss) <+ V(servo, vss) - V(c1, vss) + ddt(V(servo, vss)) / (2 * `M_PI * fservo);
    I(vss, bias1) <+ gservo * V(servo, vss);

    // L2 to the first base
    V(rf_in, l2n1) <+ lcore2 * ddt(I(rf_in, l2n1));
    I(l2n1, l2n2) <+ V(l2n1, l2n2) / (`COIL_SERIES * lcore2 / 1n)
        + white_noise(kt4 / (`COIL_SERIES * lcore2 / 1n), "l2");
    V(l2skin1) <+ `COIL_SKIN1_L * lcore2 * ddt(I(l2skin1));
    I(l2rskin1) <+ V(l2rskin1) / (`COIL_SKIN1_R * lcore2 / 1n)
        + white_noise(kt4 / (`COIL_SKIN1_R * lcore2 / 1n), "l2");
    V(l2skin2) <+ `COIL_SKIN2_L * lcore2 * ddt(I(l2skin2));
    I(l2rskin2) <+ V(l2rskin2) / (`COIL_SKIN2_R * lcore2 / 1n)
        + white_noise(kt4 / (`COIL_SKIN2_R * lcore2 / 1n), "l2");

    // First stage, with the noise of section 4.1: thermal noise of rb1 and of the
    // emitter resistance inside the transconductor, equation (15), and the base
    // and collector shot noise, equation (16)
    I(b1, b1i) <+ V(b1, b1i) / rb1 + white_noise(kt4 * (rb1 + rser1) / (rb1 * rb1), "q1_rb");
    // The polynomial holds near the operating point only. A smooth bound 5 % of
    // ic1 wide keeps the current from falling under zero, and is scaled so that
    // gm1 stays as fitted; the higher terms move by under 1 %.
    v1 = V(b1i, vss);
    total1 = ic1 + gm1 * (v1 + k2_1 * v1 * v1 + k3_1 * v1 * v1 * v1);
    i1 = (0.5 * (total1 + sqrt(total1 * total1 + 0.0025 * ic1 * ic1))
          - 0.5 * ic1 * (1 + sqrt(1.0025))) / (0.5 * (1 + 1 / sqrt(1.0025)));
    I(b1i, vss) <+ cpi1 * ddt(v1) + i1 / beta1 + white_noise(2 * `P_Q * ic1 / beta1, "q1_ib");
    I(c1, vss) <+ i1 + white_noise(2 * `P_Q * ic1, "q1_ic");

    // Miller feedback CF + Cmu1 and the load RL1 || CL, equations (2a), (2b) and (9)
    I(b1, c1) <+ cbc * ddt(V(b1, c1));
    I(c1, vcc) <+ V(c1, vcc) / rl1 + white_noise(kt4 / rl1, "rl1");
    I(c1, vss) <+ cl * ddt(V(c1, vss));

    // coupling into stage 2, and its base feed R_f2 from the mirror node
    I(c1, b2) <+ cc2 * ddt(V(c1, b2));
    I(b2, nb) <+ V(b2, nb) / rf2 + white_noise(kt4 / rf2, "rf2");
    I(nb, nbl) <+ V(nb, nbl) / rnb + white_noise(kt4 / rnb, "bias2");
    I(nbl, vss) <+ cnb * ddt(V(nbl, vss)) + gnb * V(nbl, vss) + white_noise(kt4 * gnb, "bias2");
    V(nbcoil) <+ lnb * ddt(I(nbcoil));
    I(b2, vss) <+ cb2 * ddt(V(b2, vss));

    // Second stage, degenerated by RE2: an exponential junction at its quiescent
    // current behind the emitter resistance inside the device, with its base current
    I(b2, b2i) <+ V(b2, b2i) / rb2 + white_noise(kt4 / rb2, "q2_rb");
    vj2 = V(b2i, e2j);
    i2 = ic2 * (limexp(vj2 / nvt2) - 1);
    I(b2i, e2j) <+ i2 / beta2 + white_noise(2 * `P_Q * ic2 / beta2, "q2_ib");
    I(c2, e2j) <+ i2 + white_noise(2 * `P_Q * ic2, "q2_ic");
    I(e2j, e2) <+ V(e2j, e2) / rser2 + white_noise(kt4 / rser2, "q2_re");
    I(b2i, e2) <+ cpi2 * ddt(V(b2i, e2));
    I(b2i, c2) <+ cmu2 * ddt(V(b2i, c2));
    I(e2, vss) <+ V(e2, vss) / re2 + white_noise(kt4 / re2, "re2");
    I(c2, vss) <+ cc2x * ddt(V(c2, vss));

    // L3 load and its feed, equation (11)
    I(c2, nl3) <+ V(c2, nl3) / rs3 + white_noise(kt4 / rs3, "rs3");
    V(l3core) <+ lcore3 * ddt(I(l3core));
    I(l3n1, l3n2) <+ V(l3n1, l3n2) / (`COIL_SERIES * lcore3 / 1n)
        + white_noise(kt4 / (`COIL_SERIES * lcore3 / 1n), "l3");
    V(l3skin1) <+ `COIL_SKIN1_L * lcore3 * ddt(I(l3skin1));
    I(l3rskin1) <+ V(l3rskin1) / (`COIL_SKIN1_R * lcore3 / 1n)
        + white_noise(kt4 / (`COIL_SKIN1_R * lcore3 / 1n), "l3");
    V(l3skin2) <+ `COIL_SKIN2_L * lcore3 * ddt(I(l3skin2));
    I(l3rskin2) <+ V(l3rskin2) / (`COIL_SKIN2_R * lcore3 / 1n)
        + white_noise(kt4 / (`COIL_SKIN2_R * lcore3 / 1n), "l3");
    I(vccl3, vss) <+ cl3 * ddt(V(vccl3, vss));
    I(vcc, vccl3) <+ V(vcc, vccl3) / rl3 + white_noise(kt4 / rl3, "rl3");

    // Follower. The junction cuts off when the signal takes its current to zero.
    I(c2, b3) <+ cc3 * ddt(V(c2, b3));
    I(b3, vcc) <+ V(b3, vcc) / rb3 + white_noise(kt4 / rb3, "rb3");
    I(b3, vss) <+ cb3 * ddt(V(b3, vss));
    I(b3, c3) <+ cmu3 * ddt(V(b3, c3));
    vj3 = V(b3, e3j);
    ie3 = iq3 * (limexp(vj3 / nvt3) - 1);
    I(b3, e3j) <+ ie3 / (beta3 + 1) + white_noise(2 * `P_Q * iq3 / (beta3 + 1), "q3_ib");
    I(c3, e3j) <+ ie3 * beta3 / (beta3 + 1) + white_noise(2 * `P_Q * iq3, "q3_ic");
    I(b3, e3) <+ cpi3 * ddt(V(b3, e3));
    I(e3j, e3) <+ V(e3j, e3) / rser3 + white_noise(kt4 / rser3, "q3_re");
    I(e3, vss) <+ V(e3, vss) / rpd + ce3 * ddt(V(e3, vss)) + white_noise(kt4 / rpd, "rpd");
    I(e3, rf_out) <+ cout * ddt(V(e3, rf_out));
    I(rf_out, vss) <+ co * ddt(V(rf_out, vss));

    // the follower's collector fed through rc3 and decoupled by cdc3
    I(vcc, c3) <+ V(vcc, c3) / rc3 + white_noise(kt4 / rc3, "rc3");
    I(c3, vss) <+ cdc3 * ddt(V(c3, vss));

    // supply node: decoupling and the testbench's feed
    I(vcc, vdamp) <+ cdamp * ddt(V(vcc, vdamp));
    I(vdamp, vss) <+ V(vdamp, vss) / rdamp + white_noise(kt4 / rdamp, "rdamp");
    I(vcc, vfeed) <+ V(vcc, vfeed) / rfeed + white_noise(kt4 / rfeed, "feed");
    V(feed) <+ lfeed * ddt(I(feed));
end
endmodule
