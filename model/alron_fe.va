// ----------------------------------------------------------------------------
// alron_fe.va  ALRON front end, behavioural model
// ----------------------------------------------------------------------------
//
// Zt(s) = Z0 (1 + s/wz) / ((1 + s/(Q wn) + s^2/wn^2) (1 + s/wl))    each range
// H(s)  = A / (1 + s/(Qp wp) + s^2/wp^2)                             post-amplifier and buffers
// L(s)  = s/wc / (1 + s/wc)                                          DC loop, each range
//
// u = H(s) Zt(s) L(s) i(iin), with L = 1 while dc_loop_on is low.
// outp - outn = (C(u) - C(0)) / C'(0), from the output levels at zero light, where
// C(u) = (u + b)/2 - sqrt(((u - b)/2)^2 + knee^2),  b = usat (1 + fold) - fold u
// is the smoothed lesser of the line u and a line of slope -fold through
// (usat, usat): the chain peaks near usat and folds back beyond it.
// A negative fz is a right-half-plane zero: the photocurrent that reaches the
// output through the feedback network before the loop answers.

`include "constants.vams"
`include "disciplines.vams"

module alron_fe(iin, range_hi, dc_loop_on, outp, outn, vdd, vss);
    inout iin, range_hi, dc_loop_on, outp, outn, vdd, vss;
    electrical iin, range_hi, dc_loop_on, outp, outn, vdd, vss;

    // states: DC loop, TIA pole pair and later pole, post-amplifier pair
    electrical avg, x, v, l, x_post, v_post;

    // input
    parameter real vin      = 0.83    from (0:inf);    // TIA input level (V)
    parameter real rin      = 1.0     from (0:inf);    // virtual ground (Ohm)

    // high range
    parameter real z0_hi    = -3000;                   // midband Zt at out_s (Ohm)
    parameter real fn_hi    = 450e6   from (0:inf);    // pole pair (Hz)
    parameter real q_hi     = 0.8     from (0:inf);
    parameter real fz_hi    = -5e9    exclude 0;       // zero (Hz)
    parameter real fl_hi    = 1e9     from (0:inf);    // later pole (Hz)
    parameter real fc_hi    = 20e3    from (0:inf);    // DC loop corner (Hz)
    parameter real usat_hi  = 0.22    from (0:inf);    // compression corner (V)
    parameter real fold_hi  = 0.05    from [0:inf);    // slope beyond it, of the linear one
    parameter real knee_hi  = 0.02    from (0:inf);    // knee width (V)

    // low range
    parameter real z0_lo    = -700;
    parameter real fn_lo    = 800e6   from (0:inf);
    parameter real q_lo     = 0.9     from (0:inf);
    parameter real fz_lo    = -5e9    exclude 0;
    parameter real fl_lo    = 1.5e9   from (0:inf);
    parameter real fc_lo    = 20e3    from (0:inf);
    parameter real usat_lo  = 0.19    from (0:inf);
    parameter real fold_lo  = 0.3     from [0:inf);
    parameter real knee_lo  = 0.02    from (0:inf);

    // post-amplifier and buffers
    parameter real a_post   = -0.9;                    // out_s to outp - outn (V/V)
    parameter real fp_post  = 2.7e9   from (0:inf);
    parameter real qp_post  = 0.62    from (0:inf);
    parameter real share_p  = 0.55    from [0:1];      // part of the swing on outp
    parameter real rout     = 150     from (0:inf);    // buffer output (Ohm)

    // output levels at zero light
    parameter real vp_hi    = 0.70;
    parameter real vn_hi    = 0.70;
    parameter real vp_lo    = 0.70;
    parameter real vn_lo    = 0.70;

    // pin threshold width, and the DC loop state's scale
    parameter real vsmooth  = 0.02    from (0:inf);
    parameter real rscale   = 1e3     from (0:inf);    // Ohm

    real iph, hi, on, z0, tn, q, kz, tl, tp, tc, vp0, vn0;
    real usat, fold, knee, b, b0, slope, y;

    analog begin
        // photocurrent into a virtual ground
        iph = (V(iin, vss) - vin) / rin;
        I(iin, vss) <+ iph;

        // pins select each range's parameters and the loop
        hi  = 0.5 * (1 + tanh((V(range_hi, vss) - 0.5 * V(vdd, vss)) / vsmooth));
        on  = 0.5 * (1 + tanh((V(dc_loop_on, vss) - 0.5 * V(vdd, vss)) / vsmooth));
        z0  = hi * z0_hi + (1 - hi) * z0_lo;
        tn  = hi / (`M_TWO_PI * fn_hi) + (1 - hi) / (`M_TWO_PI * fn_lo);
        q   = hi * q_hi + (1 - hi) * q_lo;
        kz  = hi * fn_hi / fz_hi + (1 - hi) * fn_lo / fz_lo;
        tl  = hi / (`M_TWO_PI * fl_hi) + (1 - hi) / (`M_TWO_PI * fl_lo);
        tp  = 1 / (`M_TWO_PI * fp_post);
        tc  = hi / (`M_TWO_PI * fc_hi) + (1 - hi) / (`M_TWO_PI * fc_lo);
        vp0 = hi * vp_hi + (1 - hi) * vp_lo;
        vn0 = hi * vn_hi + (1 - hi) * vn_lo;
        usat = hi * usat_hi + (1 - hi) * usat_lo;
        fold = hi * fold_hi + (1 - hi) * fold_lo;
        knee = hi * knee_hi + (1 - hi) * knee_lo;

        // Charges are written as ddt(tn * V(x)), because tn * ddt(V(x)) stalls ngspice's
        // transient. A range change therefore kicks the states; judge it on the transistors.

        // DC loop: tc a' + a = i while on, and the TIA takes i - a. The loop falls back
        // to its zero-light state with tc while off, as the sinks are held at I0. The
        // charge keeps the high range's tc, so that a range change does not kick a.
        I(avg) <+ ddt(V(avg) / (`M_TWO_PI * fc_hi)) + (V(avg) - on * rscale * iph) / (`M_TWO_PI * fc_hi * tc);

        // TIA: tn^2 x'' + tn/Q x' + x = Z0 i,  v = tn x',  y = x + x'/wz,  tl l' + l = y
        I(x) <+ ddt(tn * V(x)) - V(v);
        I(v) <+ ddt(tn * V(v)) + V(v) / q + V(x) - z0 * (iph - on * V(avg) / rscale);
        I(l) <+ ddt(tl * V(l)) + V(l) - V(x) - kz * V(v);

        // post-amplifier and buffers: tp^2 p'' + tp/Qp p' + p = A l
        I(x_post) <+ ddt(tp * V(x_post)) - V(v_post);
        I(v_post) <+ ddt(tp * V(v_post)) + V(v_post) / qp_post + V(x_post) - a_post * V(l);

        // output compression, zero and of unit slope at zero light
        b0    = usat * (1 + fold);
        b     = b0 - fold * V(x_post);
        slope = 0.5 * (1 - fold) + 0.25 * b0 * (1 + fold) / sqrt(0.25 * b0 * b0 + knee * knee);
        y     = (0.5 * (V(x_post) + b) - sqrt(0.25 * (V(x_post) - b) * (V(x_post) - b) + knee * knee)
                 - 0.5 * b0 + sqrt(0.25 * b0 * b0 + knee * knee)) / slope;

        // pseudo-differential outputs
        I(outp, vss) <+ (V(outp, vss) - vp0 - share_p * y) / rout;
        I(outn, vss) <+ (V(outn, vss) - vn0 + (1 - share_p) * y) / rout;
    end
endmodule
