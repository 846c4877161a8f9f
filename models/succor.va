// succor-rail regulator as its equations, with parameters fitted by models/characterise.py
`include "constants.vams"
`include "disciplines.vams"

module succor(vin, vout, vref, vss);
    inout vin, vout, vref, vss;
    electrical vin, vout, vref, vss;

    // pass gate, Miller midpoint, common-gate node x, lvgc output v1, ibp_err line (XDP and M4 gates)
    electrical g, mid, x, v1, hold;
    // lvgc pole and supply low-pass states
    electrical lvgc_pole, lvgc_supply;
    // high-pass outputs hp_t and hp_b, their common-mode levels, ota_b's kicked mirror gate,
    // ota_t's kicked tail line (ibn_ota) and held mirror gate, dynbias's kick node (Xcg's source)
    // and MD3's diode node, vdyn, and the M4B drain (pullup in err, which is a Verilog keyword)
    electrical hp_t, hp_b, cm_t, cm_b, kick_ota, tail, mirror, kick_dyn, diode, vdyn, pull_up;
    // boost states, each the OTA output current as a share of its limit
    electrical boost_t, boost_b;

    // range: pass segments joined (4 high, 1 low)
    parameter real segments = 4 from [1:4];

    // pass device: one segment's EKV law with DIBL, and the gate capacitance of the joined segments
    parameter real pass_is = 1e-3 from (0:inf);
    parameter real pass_vt = 0.45;
    parameter real pass_n = 1.4 from (0.5:5);
    parameter real pass_theta = 0.5 from [0:inf);
    parameter real pass_lambda = 0.2 from [0:inf);
    parameter real pass_dibl = 0.05;
    parameter real pass_cgs = 4e-12 from [0:inf);
    parameter real pass_cgd = 0.8e-12 from [0:inf);

    // err: M1 against its replica ML6, cascode M2, mirrors M3 and M4, minimum load
    parameter real m1_is = 2e-6 from (0:inf);
    parameter real m1_shift = 0.1;
    parameter real m1_n = 1.3 from (0.5:5);
    parameter real m2_is = 1e-5 from (0:inf);
    parameter real m2_vt = 0.5;
    parameter real m2_n = 1.3 from (0.5:5);
    parameter real m3_current = 9e-6 from (0:inf);
    parameter real ml7_current = 4.5e-6 from (0:inf);
    parameter real m3_supply = 0;
    parameter real m4_ratio = 8 from [0:inf);
    parameter real m4_lambda = 0 from [0:inf);
    parameter real m4_vsd0 = 1.5;
    parameter real ml7_supply = 0;
    parameter real load_supply = 0;
    parameter real load_current = 13.5e-6 from [0:inf);
    parameter real sink_vdsat = 0.1 from (0:inf);
    parameter real cg_err = 0.5e-12 from [0:inf);
    parameter real cx = 1e-12 from [0:inf);

    // ibp_err hold: the bias line's current out of the XDP diode, capacitance to vss and vin
    parameter real hold_line = 0.5625e-6 from (0:inf);
    parameter real hold_line_supply = 0;
    parameter real xdp_is = 0.2e-6 from (0:inf);
    parameter real xdp_vt = 0.8;
    parameter real xdp_n = 1.3 from (0.5:5);
    parameter real c_hold = 3e-12 from [0:inf);
    parameter real c_hold_vin = 1e-12 from [0:inf);

    // comp
    parameter real c_miller = 9.1e-12 from [0:inf);
    parameter real r_null = 200 from (0:inf);
    parameter real c_couple = 12.7e-12 from [0:inf);

    // hpf
    parameter real c_hp_t = 2e-12 from [0:inf);
    parameter real r_hp_t = 520e3 from (0:inf);
    parameter real c_hp_b = 4e-12 from [0:inf);
    parameter real r_hp_b = 1.04e6 from (0:inf);
    parameter real c_kick_ota = 0.8e-12 from [0:inf);
    parameter real c_kick_dyn = 1.8e-12 from [0:inf);
    parameter real c_node_t = 0.1e-12 from [0:inf);
    parameter real c_node_b = 0.1e-12 from [0:inf);
    parameter real g_cm_t = 1e-6 from (0:inf);
    parameter real g_cm_b = 1e-6 from (0:inf);
    parameter real c_cm_t = 0.1e-12 from [0:inf);
    parameter real c_cm_b = 0.1e-12 from [0:inf);

    // ota_b into M3B (and MD4), ota_t into M4B: limit, dead band, slope, lag
    parameter real ota_b_limit = 50e-6 from [0:inf);
    parameter real ota_b_ratio = 2 from [0:inf);
    parameter real ota_b_offset = 0;
    parameter real ota_b_slope = 0.035 from (0:inf);
    parameter real ota_b_tau = 10e-9 from (0:inf);
    parameter real ota_b_round = 0.02 from (0:1);
    parameter real kick_ota_g = 30e-6 from (0:inf);
    parameter real kick_ota_c = 0.1e-12 from [0:inf);
    parameter real kick_ota_gain = 1 from [0:inf);
    parameter real m3b_vdsat = 0.1 from (0:inf);
    parameter real md4_share = 0.04 from [0:inf);
    parameter real ota_t_limit = 40e-6 from [0:inf);
    parameter real ota_t_ratio = 1.75 from [0:inf);
    parameter real ota_t_offset = 0;
    parameter real ota_t_slope = 0.035 from (0:inf);
    parameter real ota_t_tau = 10e-9 from (0:inf);
    parameter real ota_t_round = 0.02 from (0:1);

    // release path: ota_t's kicked tail line (the Xref diode on ibn_ota), its tail and pull
    // units as multiples of Xref, the mirror diode with its hold to vin, and MS, a copy of the
    // pass device between M4B and the gate
    parameter real c_kick_tail = 5.4e-12 from [0:inf);
    parameter real c_tail = 0.3e-12 from [0:inf);
    parameter real tail_line = 0.5e-6 from (0:inf);
    parameter real tail_is = 0.3e-6 from (0:inf);
    parameter real tail_vt = 0.5;
    parameter real tail_n = 1.3 from (0.5:5);
    parameter real tail_units = 4 from (0:inf);
    parameter real ota_t_pull = 0.5 from [0:inf);
    parameter real mirror_is = 0.5e-6 from (0:inf);
    parameter real mirror_vt = 0.6;
    parameter real mirror_n = 1.3 from (0.5:5);
    parameter real c_mirror = 10e-12 from [0:inf);
    parameter real ms_segments = 0.8 from [0:inf);

    // dynbias: Xcg from the kick node into MD3's diode, MD2 mirror into the MD1 diode
    parameter real cg_is = 1e-6 from (0:inf);
    parameter real cg_pinch = 0.2;
    parameter real c_diode = 20e-15 from [0:inf);
    parameter real md3_is = 0.2e-6 from (0:inf);
    parameter real md3_vt = 0.5;
    parameter real md3_n = 1.3 from (0.5:5);
    parameter real md2_vdsat = 0.1 from (0:inf);
    parameter real md_sink = 0.2e-6 from [0:inf);
    parameter real md_ratio = 4 from [0:inf);
    parameter real md1_is = 1e-6 from (0:inf);
    parameter real md1_vt = 0.6;
    parameter real md1_n = 1.3 from (0.5:5);
    parameter real c_kick_node = 0.2e-12 from [0:inf);
    parameter real c_vdyn = 0.1e-12 from [0:inf);

    // lvgc: open-loop gain and pole, and the supply's gain into v1 (low and high frequency)
    parameter real lvgc_gain = 1e3 from (0:inf);
    parameter real lvgc_tau = 1e-6 from (0:inf);
    parameter real lvgc_supply_dc = 0;
    parameter real lvgc_supply_hf = 0;
    parameter real lvgc_supply_tau = 1e-7 from (0:inf);
    parameter real vin_nominal = 1.8;

    // common-mode levels of the OTAs (bias)
    parameter real vcm_t = 0.9;
    parameter real vcm_b = 0.4;

    real ut;
    real vp;
    real i_m1, i_m2, i_m3, i_m4, i_xdp, i_load, i_m3b, i_m4b, i_tail, i_md4, supply_step, shift, line_ml7;
    real drive_b, drive_t, target_b, target_t, right_t, i_mirror;
    real i_cg, i_md3, i_md1;

    // EKV interpolation ln(1 + e^(u/2))^2, weak to strong inversion
    analog function real ekv;
        input u;
        real u, half;
        begin
            half = u / 2;
            if (half > 40)
                ekv = half * half;
            else
                ekv = ln(1 + exp(half)) * ln(1 + exp(half));
        end
    endfunction

    // its inverse, from a current in units of the specific current
    analog function real ekv_inverse;
        input y;
        real y, magnitude;
        begin
            magnitude = sqrt(y);
            if (magnitude > 40)
                ekv_inverse = 2 * magnitude;
            else
                ekv_inverse = 2 * ln(exp(magnitude) - 1);
        end
    endfunction

    // smooth max(z, 0) with a rounding width w
    analog function real positive;
        input z, w;
        real z, w;
        begin
            if (z / w > 40)
                positive = z;
            else
                positive = w * ln(1 + exp(z / w));
        end
    endfunction

    // share of a sink's current against its drain voltage, 1 - e^(-v/knee), continued as a
    // straight line below zero so that Newton steps with a reversed device stay bounded
    analog function real saturation;
        input v, knee;
        real v, knee;
        begin
            if (v > 0)
                saturation = 1 - exp(-v / knee);
            else
                saturation = v / knee;
        end
    endfunction

    // one segment of the pass device: EKV with DIBL, mobility reduction and length modulation
    analog function real pass_segment;
        input vsg, vsd, ut;
        real vsg, vsd, ut, pinch, forward, reverse;
        begin
            // DIBL is taken at VSD 1 V at most. Extrapolated to the 19 V of a collapsed VOUT, a
            // negative DIBL starved the pass device and gave a false operating point at 20 mA.
            pinch = (vsg - pass_vt + pass_dibl * (vsd - positive(vsd - 1, 0.05))) / pass_n;
            forward = ekv(pinch / ut);
            reverse = ekv((pinch - vsd) / ut);
            pass_segment = pass_is * (forward - reverse) * (1 + pass_lambda * sqrt(vsd * vsd + 1e-4))
                / (1 + pass_theta * 2 * pass_n * ut * sqrt(forward));
        end
    endfunction

    analog function real logistic;
        input u;
        real u;
        begin
            if (u < -40)
                logistic = exp(u);
            else
                logistic = 1 / (1 + exp(-u));
        end
    endfunction

    analog begin
        ut = $vt;

        // pass device (pass), segments in parallel
        I(vin, vout) <+ segments * pass_segment(V(vin, g), V(vin, vout), ut);
        I(vin, g) <+ ddt(pass_cgs * V(vin, g));
        I(vout, g) <+ ddt(pass_cgd * V(vout, g));
        I(g, vss) <+ ddt(cg_err * V(g, vss));

        // the lines of M3, ML7, ibp_err and the minimum load move with the supply
        // Each line has its own slope in A/V. Written as I (1 + k dV / I), OpenVAF lost the
        // supply term from the AC matrix while DC and transient kept it. Each line is kept
        // positive, because source stepping starts the supply from zero.
        supply_step = V(vin, vss) - vin_nominal;

        // M1 (err), source on vout, gate on vset = v1 - VSG(ML6); ML7 sinks its current from
        // the same line as M3, so vset moves with that line
        line_ml7 = positive(ml7_current + ml7_supply * supply_step, 0.01 * ml7_current);
        shift = m1_shift + m1_n * ut * (ekv_inverse(line_ml7 / m1_is) - ekv_inverse(ml7_current / m1_is));
        vp = (V(vout, v1) + shift) / m1_n;
        i_m1 = m1_is * (ekv(vp / ut) - ekv((vp - V(vout, x)) / ut));
        I(vout, x) <+ i_m1;

        // M2 (err), cascode from the gate into x, gate on vdyn
        vp = (V(vdyn, vss) - m2_vt) / m2_n;
        i_m2 = m2_is * (ekv((vp - V(x, vss)) / ut) - ekv((vp - V(g, vss)) / ut));
        I(g, x) <+ i_m2;

        // ibp_err hold, charged from vin by the XDP diode and discharged by the bias line
        i_xdp = xdp_is * ekv((V(vin, hold) - xdp_vt) / xdp_n / ut);
        I(vin, hold) <+ i_xdp;
        I(hold, vss) <+ positive(hold_line + hold_line_supply * supply_step, 0.01 * hold_line);
        I(hold, vss) <+ ddt(c_hold * V(hold, vss));
        I(vin, hold) <+ ddt(c_hold_vin * V(vin, hold));

        // M3 sinks 2I from x, M4 mirrors XDP into the gate, minimum load 3I on vout
        i_m3 = positive(m3_current + m3_supply * supply_step, 0.01 * m3_current) * saturation(V(x, vss), sink_vdsat);
        i_m4 = m4_ratio * i_xdp * (1 + m4_lambda * (V(vin, g) - m4_vsd0)) * saturation(V(vin, g), sink_vdsat);
        i_load = positive(load_current + load_supply * supply_step, 0.01 * load_current)
            * saturation(V(vout, vss), sink_vdsat);
        I(x, vss) <+ i_m3;
        I(vin, g) <+ i_m4;
        I(vout, vss) <+ i_load;
        I(x, vss) <+ ddt(cx * V(x, vss));

        // comp: Miller capacitor with its nulling resistor, coupling capacitor into x
        I(vout, mid) <+ V(vout, mid) / r_null;
        I(mid, g) <+ ddt(c_miller * V(mid, g));
        I(vout, x) <+ ddt(c_couple * V(vout, x));

        // hpf: high-passes to the OTA inputs, returned to the common-mode levels of bias
        I(vout, hp_t) <+ ddt(c_hp_t * V(vout, hp_t));
        I(hp_t, cm_t) <+ V(hp_t, cm_t) / r_hp_t;
        I(hp_t, vss) <+ ddt(c_node_t * V(hp_t, vss));
        I(cm_t, vss) <+ g_cm_t * (V(cm_t, vss) - vcm_t) + ddt(c_cm_t * V(cm_t, vss));
        I(vout, hp_b) <+ ddt(c_hp_b * V(vout, hp_b));
        I(hp_b, cm_b) <+ V(hp_b, cm_b) / r_hp_b;
        I(hp_b, vss) <+ ddt(c_node_b * V(hp_b, vss));
        I(cm_b, vss) <+ g_cm_b * (V(cm_b, vss) - vcm_b) + ddt(c_cm_b * V(cm_b, vss));

        // ota_b mirror gate, kicked from vout; it rests at 0 here as a deviation
        I(vout, kick_ota) <+ ddt(c_kick_ota * V(vout, kick_ota));
        I(kick_ota, vss) <+ kick_ota_g * V(kick_ota, vss) + ddt(kick_ota_c * V(kick_ota, vss));

        // ota_b output diode current as a share of its limit: pair, built-in offset, kick
        drive_b = (1 + ota_b_ratio) * logistic((V(cm_b, hp_b) - ota_b_offset) / ota_b_slope)
            - ota_b_ratio - kick_ota_gain * V(kick_ota, vss);
        target_b = positive(drive_b, ota_b_round);
        I(boost_b, vss) <+ V(boost_b, vss) - target_b;
        I(boost_b, vss) <+ ddt(ota_b_tau * V(boost_b, vss));

        // M3B beside M3, MD4 in dynbias
        i_m3b = ota_b_limit * V(boost_b, vss) * saturation(V(x, vss), m3b_vdsat);
        I(x, vss) <+ i_m3b;
        i_md4 = md4_share * ota_b_limit * V(boost_b, vss);

        // ota_t tail line: the ibn_ota line into the Xref diode, kicked from vout
        i_tail = tail_is * ekv((V(tail, vss) - tail_vt) / tail_n / ut);
        I(tail, vss) <+ i_tail - tail_line;
        I(vout, tail) <+ ddt(c_kick_tail * V(vout, tail));
        I(tail, vss) <+ ddt(c_tail * V(tail, vss));

        // ota_t mirror diode, fed by the pair's left side and held to vin
        right_t = logistic((V(hp_t, cm_t) - ota_t_offset) / ota_t_slope);
        i_mirror = mirror_is * ekv((V(vin, mirror) - mirror_vt) / mirror_n / ut);
        I(vin, mirror) <+ i_mirror;
        I(mirror, vss) <+ tail_units * i_tail * (1 - right_t);
        I(vin, mirror) <+ ddt(c_mirror * V(vin, mirror));

        // ota_t output diode current as a share of its limit: the right side and the pull units,
        // both on the tail line, against the held mirror. The mirror's gain is what leaves the
        // fitted rest excess (ota_t_ratio) at the rest line.
        drive_t = (i_tail / tail_line * (right_t + ota_t_pull)
            - (ota_t_ratio * (1 + ota_t_pull) + ota_t_pull) * i_mirror / (tail_units * tail_line))
            / (1 + ota_t_pull);
        target_t = positive(drive_t, ota_t_round);
        I(boost_t, vss) <+ V(boost_t, vss) - target_t;
        I(boost_t, vss) <+ ddt(ota_t_tau * V(boost_t, vss));

        // M4B into pull_up
        i_m4b = ota_t_limit * V(boost_t, vss) * saturation(V(vin, pull_up), sink_vdsat);
        I(vin, pull_up) <+ i_m4b;

        // MS, diode-connected from pull_up to the gate: the pass law and gate capacitance at its width
        I(pull_up, g) <+ ms_segments * pass_segment(V(pull_up, g), V(pull_up, g), ut);
        I(pull_up, g) <+ ddt(ms_segments / segments * (pass_cgs + pass_cgd) * V(pull_up, g));

        // dynbias: kick node with the sinks and MD4, Xcg from it into MD3's diode node
        I(kick_dyn, vss) <+ md_sink + i_md4;
        I(vout, kick_dyn) <+ ddt(c_kick_dyn * V(vout, kick_dyn));
        I(kick_dyn, vss) <+ ddt(c_kick_node * V(kick_dyn, vss));
        i_cg = cg_is * (ekv((cg_pinch - V(kick_dyn, vss)) / ut) - ekv((cg_pinch - V(diode, vss)) / ut));
        I(diode, kick_dyn) <+ i_cg;
        i_md3 = md3_is * ekv((V(vin, diode) - md3_vt) / md3_n / ut);
        I(vin, diode) <+ i_md3;
        I(vin, diode) <+ ddt(c_diode * V(vin, diode));

        // MD2 mirrors MD3 into the MD1 diode, which sets vdyn
        i_md1 = md1_is * ekv((V(vdyn, vss) - md1_vt) / md1_n / ut);
        I(vin, vdyn) <+ md_ratio * i_md3 * saturation(V(vin, vdyn), md2_vdsat);
        I(vdyn, vss) <+ i_md1;
        I(vdyn, vss) <+ ddt(c_vdyn * V(vdyn, vss));

        // lvgc: single-pole gain around v1, and the supply's path into v1
        I(lvgc_pole, vss) <+ V(lvgc_pole, vss) - lvgc_gain * V(vref, v1);
        I(lvgc_pole, vss) <+ ddt(lvgc_tau * V(lvgc_pole, vss));
        I(lvgc_supply, vss) <+ V(lvgc_supply, vss) - V(vin, vss);
        I(lvgc_supply, vss) <+ ddt(lvgc_supply_tau * V(lvgc_supply, vss));
        V(v1, vss) <+ V(vref, vss) + V(lvgc_pole, vss)
            + lvgc_supply_dc * supply_step
            + (lvgc_supply_hf - lvgc_supply_dc) * V(vin, lvgc_supply);
    end
endmodule
