// ==============================================================================
// lna.va: LNA from its design equations, fitted from block runs
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module lna(rfin, rfout, vdd, vss, en, lowgain, iref);
    inout rfin, rfout, vdd, vss, en, lowgain, iref;
    electrical rfin, rfout, vdd, vss, en, lowgain, iref;
    electrical l1_loss, l2_loss, rfb, rfb_inner, en_node, rc_mid;
    electrical base, bint, fbmid, col, step_fb, step_load, drive, emitter;
    branch (rfin, l1_loss) l1_branch;
    branch (rfin, l2_loss) l2_branch;

    // ---------------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------------

    // fit frequency and logic threshold width
    parameter real frequency = 4.5e9 from (0:inf);              // Hz
    parameter real logic_width = 20e-3 from (0:inf);            // V

    // ladder: coil loss is omega L / coil_q at the fit frequency
    parameter real l1 = 2.77e-9 from (0:inf);                   // H
    parameter real c1 = 0.52e-12 from [0:inf);                  // F
    parameter real l2 = 1.80e-9 from (0:inf);                   // H
    parameter real coil_q = 12.0 from (0:inf);

    // series RC that the feedback stage presents at rfb, Cb included
    parameter real r_in_hg = 15.0 from (0:inf);                 // ohm
    parameter real c_in_hg = 0.6e-12 from (0:inf);              // F
    parameter real r_in_lg = 15.0 from (0:inf);                 // ohm
    parameter real c_in_lg = 0.4e-12 from (0:inf);              // F

    // Q1 and its feedback, load and base feed
    parameter real gm = 0.2 from (0:inf);                       // S
    parameter real rb = 6.0 from (0:inf);                       // ohm
    parameter real r_pi = 3.5e3 from (0:inf);                   // ohm
    parameter real c_pi = 0.3e-12 from [0:inf);                 // F
    parameter real cmu = 30e-15 from [0:inf);                  // F
    parameter real rf = 1600.0 from (0:inf);                    // ohm
    parameter real cf = 180e-15 from (0:inf);                   // F
    parameter real rl = 57.0 from (0:inf);                      // ohm
    parameter real ccs = 30e-15 from [0:inf);                   // F
    parameter real rb_feed = 1000.0 from (0:inf);               // ohm

    // wiring from the extraction
    parameter real rfb_wiring = 0.0 from [0:inf);               // F
    parameter real base_wiring = 0.0 from [0:inf);              // F
    parameter real collector_wiring = 0.0 from [0:inf);         // F
    parameter real base_collector_wiring = 0.0 from [0:inf);    // F
    parameter real emitter_wiring = 0.0 from [0:inf);           // F
    parameter real rfout_wiring = 0.0 from [0:inf);             // F

    // step network per mode: RFB branch, RLS branch, shunt at the base
    parameter real rfb_hg = 1e3 from (0:inf);                   // ohm
    parameter real feedback_block_hg = 20e-15 from (0:inf);     // F
    parameter real rfb_lg = 245.0 from (0:inf);                 // ohm
    parameter real feedback_block_lg = 0.4e-12 from (0:inf);    // F
    parameter real rls_hg = 1e3 from (0:inf);                   // ohm
    parameter real step_block_hg = 30e-15 from (0:inf);         // F
    parameter real rls_lg = 33.0 from (0:inf);                  // ohm
    parameter real step_block_lg = 2.4e-12 from (0:inf);        // F
    parameter real step_base_conductance_hg = 0.0;                // S
    parameter real step_base_capacitance_hg = 0.0 from [0:inf); // F
    parameter real step_base_conductance_lg = 0.0;                // S
    parameter real step_base_capacitance_lg = 0.0 from [0:inf); // F

    // follower: open-circuit gain and output resistance at the emitter
    parameter real follower_input_conductance = 0.0;                // S
    parameter real follower_input_capacitance = 0.0 from [0:inf);   // F
    parameter real emitter_gain = 0.95 from (0:inf);                // V/V
    parameter real emitter_resistance = 5.0 from (0:inf);           // ohm
    parameter real cout = 5.4e-12 from (0:inf);                     // F
    parameter real rout = 1e3 from (0:inf);                         // ohm

    // cubic term at the collector per mode
    parameter real a3_hg = 0.0;                                 // 1/V^2
    parameter real a3_lg = 0.0;                                 // 1/V^2

    // input-referred noise at rfb, 290 K, per mode
    parameter real rn_hg = 20.0 from [0:inf);                   // ohm
    parameter real g_u_hg = 0.0 from [0:inf);                   // S
    parameter real g_cor_hg = 0.0;                              // S
    parameter real b_cor_hg = 0.0;                              // S at frequency
    parameter real rn_lg = 20.0 from [0:inf);                   // ohm
    parameter real g_u_lg = 0.0 from [0:inf);                   // S
    parameter real g_cor_lg = 0.0;                              // S
    parameter real b_cor_lg = 0.0;                              // S at frequency

    // supply and reference pin
    parameter real idd_hg = 12e-3 from [0:inf);                 // A
    parameter real idd_lg = 12e-3 from [0:inf);                 // A
    parameter real r_iref = 4.5e3 from (0:inf);                 // ohm

    real enabled, low, kt, r_in, c_in, rfb_step, feedback_block, rls, step_block;
    real step_base_conductance, step_base_capacitance, a3, rn, g_u, g_cor, b_cor, idd;
    real r_l1, r_l2, i_in, v, v_peak;

    analog begin

        // ---------------------------------------------------------------------
        // Mode
        // ---------------------------------------------------------------------

        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / logic_width));
        low = 0.5 * (1 + tanh((V(lowgain, vss) - 0.5 * V(vdd, vss)) / logic_width));
        kt = 4 * `P_K * $temperature;

        r_in = r_in_hg + low * (r_in_lg - r_in_hg);
        c_in = c_in_hg + low * (c_in_lg - c_in_hg);
        rfb_step = rfb_hg + low * (rfb_lg - rfb_hg);
        feedback_block = feedback_block_hg + low * (feedback_block_lg - feedback_block_hg);
        rls = rls_hg + low * (rls_lg - rls_hg);
        step_block = step_block_hg + low * (step_block_lg - step_block_hg);
        step_base_conductance = step_base_conductance_hg + low * (step_base_conductance_lg - step_base_conductance_hg);
        step_base_capacitance = step_base_capacitance_hg + low * (step_base_capacitance_lg - step_base_capacitance_hg);
        a3 = a3_hg + low * (a3_lg - a3_hg);
        rn = rn_hg + low * (rn_lg - rn_hg);
        g_u = g_u_hg + low * (g_u_lg - g_u_hg);
        g_cor = g_cor_hg + low * (g_cor_lg - g_cor_hg);
        b_cor = b_cor_hg + low * (b_cor_lg - b_cor_hg);
        idd = enabled * (idd_hg + low * (idd_lg - idd_hg));

        // ---------------------------------------------------------------------
        // Ladder
        // ---------------------------------------------------------------------

        r_l1 = 2 * `M_PI * frequency * l1 / coil_q;
        r_l2 = 2 * `M_PI * frequency * l2 / coil_q;
        V(l1_branch) <+ l1 * ddt(I(l1_branch));
        I(l1_loss, vss) <+ V(l1_loss, vss) / r_l1 + white_noise(kt / r_l1, "l1");
        I(rfin, vss) <+ c1 * ddt(V(rfin, vss));
        V(l2_branch) <+ l2 * ddt(I(l2_branch));
        I(l2_loss, rfb) <+ V(l2_loss, rfb) / r_l2 + white_noise(kt / r_l2, "l2");
        I(rfb, vss) <+ rfb_wiring * ddt(V(rfb, vss));

        // ---------------------------------------------------------------------
        // Input-referred noise at rfb
        // ---------------------------------------------------------------------

        // en is the voltage of the 1 ohm node en_node. Every branch is taken to
        // vss, because ngspice drops the reactive cross term of an internal
        // node referred to ground in .noise.
        I(en_node, vss) <+ V(en_node, vss);
        I(en_node, vss) <+ white_noise(4 * `P_K * 290 * rn, "en");
        V(rfb, rfb_inner) <+ V(en_node, vss);
        I(rfb, vss) <+ g_cor * V(en_node, vss) + b_cor / (2 * `M_PI * frequency) * ddt(V(en_node, vss));
        I(rfb, vss) <+ white_noise(4 * `P_K * 290 * g_u, "iu");

        // ---------------------------------------------------------------------
        // Feedback stage: series R_in and C_in at rfb
        // ---------------------------------------------------------------------

        i_in = V(rfb_inner, rc_mid) / r_in;
        I(rfb_inner, rc_mid) <+ i_in;
        I(rc_mid, vss) <+ c_in * ddt(V(rc_mid, vss));

        // ---------------------------------------------------------------------
        // Feedback stage: transimpedance through CF + RF into RL
        // ---------------------------------------------------------------------

        // The input current is fed into a noiseless copy of the base node, so
        // the collector follows it over frequency while rfb sees R_in and C_in.
        I(base, vss) <+ -i_in;
        I(base, vss) <+ V(base, vss) / rb_feed + base_wiring * ddt(V(base, vss));
        I(base, vss) <+ step_base_conductance * V(base, vss) + step_base_capacitance * ddt(V(base, vss));
        I(base, bint) <+ V(base, bint) / rb;
        I(bint, vss) <+ V(bint, vss) / r_pi + c_pi * ddt(V(bint, vss));
        I(col, vss) <+ gm * V(bint, vss);

        I(base, fbmid) <+ V(base, fbmid) / rf;
        I(fbmid, col) <+ cf * ddt(V(fbmid, col));
        I(base, col) <+ (cmu + base_collector_wiring) * ddt(V(base, col));

        I(col, vss) <+ V(col, vss) / rl;
        I(col, vss) <+ (ccs + collector_wiring + follower_input_capacitance) * ddt(V(col, vss));
        I(col, vss) <+ follower_input_conductance * V(col, vss);

        // step network, switches folded into each branch per mode
        I(base, step_fb) <+ V(base, step_fb) / rfb_step;
        I(step_fb, col) <+ feedback_block * ddt(V(step_fb, col));
        I(col, step_load) <+ V(col, step_load) / rls;
        I(step_load, vss) <+ step_block * ddt(V(step_load, vss));

        // ---------------------------------------------------------------------
        // Cubic term and follower
        // ---------------------------------------------------------------------

        // A compressive cubic turns back beyond its peak at v_peak, so the
        // drive is held at the peak from there on instead of falling.
        v = V(col, vss);
        if (a3 < 0) begin
            v_peak = sqrt(1 / (-3 * a3));
            if (v > v_peak)
                v = v_peak;
            else if (v < -v_peak)
                v = -v_peak;
        end
        V(drive, vss) <+ enabled * emitter_gain * (v + a3 * v * v * v);
        I(drive, emitter) <+ V(drive, emitter) / emitter_resistance;
        I(emitter, vss) <+ emitter_wiring * ddt(V(emitter, vss));
        I(emitter, rfout) <+ cout * ddt(V(emitter, rfout));
        I(rfout, vss) <+ V(rfout, vss) / rout + white_noise(kt / rout, "rout");
        I(rfout, vss) <+ rfout_wiring * ddt(V(rfout, vss));

        // ---------------------------------------------------------------------
        // Supply and reference
        // ---------------------------------------------------------------------

        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
