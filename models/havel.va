// ---------------------------------------------------------------------------
// havel.va  Behavioural model of the HAVEL detector
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module havel_model(vdd, vss, flag);
    inout vdd, vss, flag;
    electrical vdd, vss, flag;
    electrical rc, a, q;

    // Defaults are the model bench's fit at tt. The bench fits every parameter
    // at each corner but the two knees, tau_q, the junctions and r_out.

    // timer
    parameter real tau      = 1.04e-6  from (0:inf);    // R_T (C_T + C_rc), s
    parameter real c_t      = 2.21e-12 from (0:inf);    // vdd to rc, F
    parameter real k_rc     = 0.98     from (0:1];      // C_T / (C_T + C_rc)

    // Mn1
    parameter real vth_n    = 0.58     from (0:inf);    // V
    parameter real k_n      = 1.45e-3  from (0:inf);    // A/V^2
    parameter real v_sub    = 0.053    from (0:inf);    // softplus width of the turn-on, V
    parameter real v_lin_n  = 0.1      from (0:inf);    // triode knee in V(a), V

    // Mp1 and node a
    parameter real i_p1     = 21e-9    from (0:inf);    // A
    parameter real v_lin_p  = 0.1      from (0:inf);    // knee in V(vdd, a), V
    parameter real c_a      = 45e-15   from (0:inf);    // node a to vss, F
    parameter real c_av     = 6.4e-15  from [0:inf);    // node a to vdd, F
    parameter real c_ar     = 2.4e-15  from [0:inf);    // node a to rc, overlap, F
    parameter real c_ch     = 17e-15   from [0:inf);    // Mn1's channel onto node a, F

    // Mp2 against Mn2, and Mfb
    parameter real vsg_trip = 1.06     from (0:inf);    // V(vdd, a) at which q falls, V
    parameter real v_trip_w = 0.1      from (0:inf);    // logistic width, V
    parameter real i_fb     = 1.4e-6   from [0:inf);    // A
    parameter real vsg_fb   = 1.54     from (0:inf);    // V(vdd, q) at half of i_fb, V
    parameter real v_fb_w   = 0.16     from (0:inf);    // logistic width, V
    parameter real tau_q    = 2e-9     from (0:inf);    // s

    // drain junctions on node a, output
    parameter real is_j     = 1e-15    from (0:inf);    // A
    parameter real n_j      = 1.0      from (0:inf);
    parameter real r_out    = 1e3      from (0:inf);    // ohm

    real c_rc, r_t;
    real vov, i_mn1, i_mp1, fb_on, i_mfb, i_jp, i_jn, set, q_target;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog function real logistic;
        input x;
        real x;
        begin
            logistic = 0.5 * (1.0 + tanh(0.5 * x));
        end
    endfunction

    analog begin
        // C_rc and R_T from the coupling and tau
        c_rc = c_t * (1.0 - k_rc) / k_rc;
        r_t  = tau / (c_t + c_rc);

        // rc: CR high-pass of V(vdd, vss)
        I(vdd, rc) <+ c_t * ddt(V(vdd, rc));
        I(rc, vss) <+ c_rc * ddt(V(rc, vss)) + V(rc, vss) / r_t;

        // Mn1: smooth square law in rc above vth_n
        vov   = v_sub * softplus((V(rc, vss) - vth_n) / v_sub);
        i_mn1 = k_n * vov * vov * tanh(V(a, vss) / v_lin_n);

        // Mp1: I_P1 from vdd until node a reaches it
        i_mp1 = i_p1 * tanh(V(vdd, a) / v_lin_p);

        // Mfb: regeneration while q is low
        fb_on = logistic((V(vdd, q) - vsg_fb) / v_fb_w);
        i_mfb = i_fb * fb_on * tanh(V(vdd, a) / v_lin_p);

        // supply collapse: node a follows vdd down through the pfet drains,
        // stops a diode below vss, and is left low when vdd recovers
        i_jp = is_j * (limexp(V(a, vdd) / (n_j * $vt)) - 1.0);
        i_jn = is_j * (limexp(V(vss, a) / (n_j * $vt)) - 1.0);

        // node a: C_a dV/dt = I_P1 + I_fb - I_Mn1
        // Keep one contribution to each branch, in one orientation. With the
        // capacitive and junction terms of (a, vdd) written apart and reversed,
        // the compiled model undershot node a by half as much after a spike
        // as a B-source copy of these equations.
        I(a, vss)  <+ c_a * ddt(V(a, vss)) + i_mn1 - i_jn;
        I(vdd, a)  <+ c_av * ddt(V(vdd, a)) + i_mp1 + i_mfb - i_jp;

        // coupling to rc through Mn1's overlap and channel
        I(rc, a)   <+ ddt(c_ar * V(rc, a) + c_ch * vov);

        // q: high while Mp2's V(vdd, a) exceeds the trip level
        set      = logistic((V(vdd, a) - vsg_trip) / v_trip_w);
        q_target = V(vdd, vss) * set;
        I(q, vss) <+ (V(q, vss) - q_target) + tau_q * ddt(V(q, vss));    // 1 S, settles in tau_q

        // flag: buffered q
        I(flag, vss) <+ (V(flag, vss) - V(q, vss)) / r_out;
    end
endmodule
