// ==============================================================================
// lna.va: behavioural two-port of the LNA, fitted at one corner
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module lna(rfin, rfout, vdd, vss, en, lowgain, iref);
    inout rfin, rfout, vdd, vss, en, lowgain, iref;
    electrical rfin, rfout, vdd, vss, en, lowgain, iref;
    electrical inner, en_node, thevenin, coupled;
    branch (inner, vss) coil;

    // ---------------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------------

    // fit frequency and logic threshold width
    parameter real frequency = 4.5e9 from (0:inf);          // Hz
    parameter real logic_width = 20e-3 from (0:inf);        // V

    // input admittance: shunt coil, conductance and capacitance per mode
    parameter real l_in_hg = 2.77e-9 from (0:inf);          // H
    parameter real g_in_hg = 20e-3 from [0:inf);            // S
    parameter real c_in_hg = 0.5e-12 from [0:inf);          // F
    parameter real l_in_lg = 2.77e-9 from (0:inf);          // H
    parameter real g_in_lg = 20e-3 from [0:inf);            // S
    parameter real c_in_lg = 0.3e-12 from [0:inf);          // F

    // gain stage: open-circuit output a1 v + a3 v^3 per mode
    parameter real a1_hg = 10.0;                            // V/V
    parameter real a3_hg = 0.0;                             // 1/V^2
    parameter real a1_lg = 3.0;                             // V/V
    parameter real a3_lg = 0.0;                             // 1/V^2

    // output: series resistance and coupling capacitance, bleed to vss
    parameter real r_out_hg = 6.0 from (0:inf);             // ohm
    parameter real c_out_hg = 5e-12 from (0:inf);           // F
    parameter real r_out_lg = 6.0 from (0:inf);             // ohm
    parameter real c_out_lg = 5e-12 from (0:inf);           // F
    parameter real r_bleed = 1e3 from (0:inf);              // ohm

    // input-referred noise at 290 K, high-gain fit used in both modes
    parameter real rn = 20.0 from [0:inf);                  // ohm
    parameter real g_u = 0.0 from [0:inf);                  // S
    parameter real g_cor = 0.0;                             // S
    parameter real b_cor = 0.0;                             // S at frequency

    // supply and reference pin
    parameter real idd_hg = 12e-3 from [0:inf);             // A
    parameter real idd_lg = 12e-3 from [0:inf);             // A
    parameter real r_iref = 4.5e3 from (0:inf);             // ohm

    real enabled, low, v, l_in, g_in, c_in, a1, a3, r_out, c_out, idd, v_peak;

    analog begin

        // ---------------------------------------------------------------------
        // Mode
        // ---------------------------------------------------------------------

        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / logic_width));
        low = 0.5 * (1 + tanh((V(lowgain, vss) - 0.5 * V(vdd, vss)) / logic_width));

        l_in = l_in_hg + low * (l_in_lg - l_in_hg);
        g_in = g_in_hg + low * (g_in_lg - g_in_hg);
        c_in = c_in_hg + low * (c_in_lg - c_in_hg);
        a1 = enabled * (a1_hg + low * (a1_lg - a1_hg));
        a3 = enabled * (a3_hg + low * (a3_lg - a3_hg));
        r_out = r_out_hg + low * (r_out_lg - r_out_hg);
        c_out = c_out_hg + low * (c_out_lg - c_out_hg);
        idd = enabled * (idd_hg + low * (idd_lg - idd_hg));

        // ---------------------------------------------------------------------
        // Input-referred noise
        // ---------------------------------------------------------------------

        // en is the voltage of the 1 ohm node en_node. Every branch is taken to
        // vss, because ngspice drops the reactive cross term of an internal
        // node referred to ground in .noise.
        I(en_node, vss) <+ V(en_node, vss);
        I(en_node, vss) <+ white_noise(4 * `P_K * 290 * rn, "en");
        V(rfin, inner) <+ V(en_node, vss);
        I(rfin, vss) <+ g_cor * V(en_node, vss) + b_cor / (2 * `M_PI * frequency) * ddt(V(en_node, vss));
        I(rfin, vss) <+ white_noise(4 * `P_K * 290 * g_u, "iu");

        // ---------------------------------------------------------------------
        // Input admittance
        // ---------------------------------------------------------------------

        V(coil) <+ l_in * ddt(I(coil));
        I(inner, vss) <+ g_in * V(inner, vss) + c_in * ddt(V(inner, vss));

        // ---------------------------------------------------------------------
        // Gain stage and output
        // ---------------------------------------------------------------------

        // A compressive cubic turns back beyond its peak at v_peak, so the
        // output is held at the peak from there on instead of falling.
        v = V(inner, vss);
        if (a1 > 0 && a3 < 0) begin
            v_peak = sqrt(a1 / (-3 * a3));
            if (v > v_peak)
                v = v_peak;
            else if (v < -v_peak)
                v = -v_peak;
        end
        V(thevenin, vss) <+ a1 * v + a3 * v * v * v;
        I(thevenin, coupled) <+ V(thevenin, coupled) / r_out;
        I(coupled, rfout) <+ c_out * ddt(V(coupled, rfout));
        I(rfout, vss) <+ V(rfout, vss) / r_bleed;

        // ---------------------------------------------------------------------
        // Supply and reference
        // ---------------------------------------------------------------------

        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
