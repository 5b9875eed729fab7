`include "constants.vams"
`include "disciplines.vams"

module noolin_core_model(rfin, s, x, y, out, vdd, vss);
    inout rfin, s, x, y, out, vdd, vss;
    electrical rfin, s, x, y, out, vdd, vss;
    // The r row of the network sits behind the input noise source
    electrical rint;

    // OPERATING POINT
    parameter real v0_r = 0.0;
    parameter real v0_s = 0.0;
    parameter real v0_x = 0.0;
    parameter real v0_y = 0.0;
    parameter real v0_o = 0.0;

    // GATE OF M1A
    parameter real ka_r = 0.0;
    parameter real ka_s = 0.0;
    parameter real ka_x = 0.0;
    parameter real ka_y = 0.0;
    parameter real ka_o = 0.0;

    // GATE OF M1B
    parameter real kb_r = 0.0;
    parameter real kb_s = 0.0;
    parameter real kb_x = 0.0;
    parameter real kb_y = 0.0;
    parameter real kb_o = 0.0;

    // GATE OF M2
    parameter real km_r = 0.0;
    parameter real km_s = 0.0;
    parameter real km_x = 0.0;
    parameter real km_y = 0.0;
    parameter real km_o = 0.0;

    // DC CURRENTS
    parameter real i0_r = 0.0;
    parameter real i0_s = 0.0;
    parameter real i0_x = 0.0;
    parameter real i0_y = 0.0;
    parameter real i0_o = 0.0;

    // CONDUCTANCES, ROW THEN COLUMN
    parameter real g_rr = 0.0;
    parameter real g_rs = 0.0;
    parameter real g_rx = 0.0;
    parameter real g_ry = 0.0;
    parameter real g_ro = 0.0;
    parameter real g_sr = 0.0;
    parameter real g_ss = 0.0;
    parameter real g_sx = 0.0;
    parameter real g_sy = 0.0;
    parameter real g_so = 0.0;
    parameter real g_xr = 0.0;
    parameter real g_xs = 0.0;
    parameter real g_xx = 0.0;
    parameter real g_xy = 0.0;
    parameter real g_xo = 0.0;
    parameter real g_yr = 0.0;
    parameter real g_ys = 0.0;
    parameter real g_yx = 0.0;
    parameter real g_yy = 0.0;
    parameter real g_yo = 0.0;
    parameter real g_or = 0.0;
    parameter real g_os = 0.0;
    parameter real g_ox = 0.0;
    parameter real g_oy = 0.0;
    parameter real g_oo = 0.0;

    // CAPACITANCES, ROW THEN COLUMN
    parameter real c_rr = 0.0;
    parameter real c_rs = 0.0;
    parameter real c_rx = 0.0;
    parameter real c_ry = 0.0;
    parameter real c_ro = 0.0;
    parameter real c_sr = 0.0;
    parameter real c_ss = 0.0;
    parameter real c_sx = 0.0;
    parameter real c_sy = 0.0;
    parameter real c_so = 0.0;
    parameter real c_xr = 0.0;
    parameter real c_xs = 0.0;
    parameter real c_xx = 0.0;
    parameter real c_xy = 0.0;
    parameter real c_xo = 0.0;
    parameter real c_yr = 0.0;
    parameter real c_ys = 0.0;
    parameter real c_yx = 0.0;
    parameter real c_yy = 0.0;
    parameter real c_yo = 0.0;
    parameter real c_or = 0.0;
    parameter real c_os = 0.0;
    parameter real c_ox = 0.0;
    parameter real c_oy = 0.0;
    parameter real c_oo = 0.0;

    // M1A COEFFICIENTS, A_I_J OF U^I W^J
    parameter real a_1_0 = 0.0;
    parameter real a_0_1 = 0.0;
    parameter real a_2_0 = 0.0;
    parameter real a_1_1 = 0.0;
    parameter real a_0_2 = 0.0;
    parameter real a_3_0 = 0.0;
    parameter real a_2_1 = 0.0;
    parameter real a_1_2 = 0.0;
    parameter real a_0_3 = 0.0;
    parameter real a_4_0 = 0.0;
    parameter real a_3_1 = 0.0;
    parameter real a_2_2 = 0.0;
    parameter real a_1_3 = 0.0;
    parameter real a_0_4 = 0.0;
    parameter real a_5_0 = 0.0;
    parameter real a_4_1 = 0.0;
    parameter real a_3_2 = 0.0;
    parameter real a_2_3 = 0.0;
    parameter real a_1_4 = 0.0;
    parameter real a_0_5 = 0.0;

    // M1B COEFFICIENTS
    parameter real b_1 = 0.0;
    parameter real b_2 = 0.0;
    parameter real b_3 = 0.0;
    parameter real b_4 = 0.0;
    parameter real b_5 = 0.0;
    parameter real b_6 = 0.0;
    parameter real b_7 = 0.0;

    // M2 COEFFICIENTS, M_I_J OF P^I Q^J
    parameter real m_1_0 = 0.0;
    parameter real m_0_1 = 0.0;
    parameter real m_2_0 = 0.0;
    parameter real m_1_1 = 0.0;
    parameter real m_0_2 = 0.0;
    parameter real m_3_0 = 0.0;
    parameter real m_2_1 = 0.0;
    parameter real m_1_2 = 0.0;
    parameter real m_0_3 = 0.0;
    parameter real m_3_1 = 0.0;
    parameter real m_2_2 = 0.0;
    parameter real m_1_3 = 0.0;
    parameter real m_0_4 = 0.0;
    parameter real m_3_2 = 0.0;
    parameter real m_2_3 = 0.0;
    parameter real m_1_4 = 0.0;
    parameter real m_0_5 = 0.0;

    // CHARGES AT S, X, Y AND OUT, H_KJ_N AT K PER DV_J^N, H_K_SX AND H_K_YO PER PRODUCT
    parameter real h_ss_2 = 0.0;
    parameter real h_ss_3 = 0.0;
    parameter real h_ss_4 = 0.0;
    parameter real h_sx_2 = 0.0;
    parameter real h_sx_3 = 0.0;
    parameter real h_sx_4 = 0.0;
    parameter real h_sy_2 = 0.0;
    parameter real h_sy_3 = 0.0;
    parameter real h_sy_4 = 0.0;
    parameter real h_so_2 = 0.0;
    parameter real h_so_3 = 0.0;
    parameter real h_so_4 = 0.0;
    parameter real h_s_sx = 0.0;
    parameter real h_s_yo = 0.0;
    parameter real h_xs_2 = 0.0;
    parameter real h_xs_3 = 0.0;
    parameter real h_xs_4 = 0.0;
    parameter real h_xx_2 = 0.0;
    parameter real h_xx_3 = 0.0;
    parameter real h_xx_4 = 0.0;
    parameter real h_xy_2 = 0.0;
    parameter real h_xy_3 = 0.0;
    parameter real h_xy_4 = 0.0;
    parameter real h_xo_2 = 0.0;
    parameter real h_xo_3 = 0.0;
    parameter real h_xo_4 = 0.0;
    parameter real h_x_sx = 0.0;
    parameter real h_x_yo = 0.0;
    parameter real h_ys_2 = 0.0;
    parameter real h_ys_3 = 0.0;
    parameter real h_ys_4 = 0.0;
    parameter real h_yx_2 = 0.0;
    parameter real h_yx_3 = 0.0;
    parameter real h_yx_4 = 0.0;
    parameter real h_yy_2 = 0.0;
    parameter real h_yy_3 = 0.0;
    parameter real h_yy_4 = 0.0;
    parameter real h_yo_2 = 0.0;
    parameter real h_yo_3 = 0.0;
    parameter real h_yo_4 = 0.0;
    parameter real h_y_sx = 0.0;
    parameter real h_y_yo = 0.0;
    parameter real h_os_2 = 0.0;
    parameter real h_os_3 = 0.0;
    parameter real h_os_4 = 0.0;
    parameter real h_ox_2 = 0.0;
    parameter real h_ox_3 = 0.0;
    parameter real h_ox_4 = 0.0;
    parameter real h_oy_2 = 0.0;
    parameter real h_oy_3 = 0.0;
    parameter real h_oy_4 = 0.0;
    parameter real h_oo_2 = 0.0;
    parameter real h_oo_3 = 0.0;
    parameter real h_oo_4 = 0.0;
    parameter real h_o_sx = 0.0;
    parameter real h_o_yo = 0.0;

    // SUPPLY
    parameter real idd = 0.0;

    // NOISE, V/sqrt(Hz)
    parameter real noise_v = 0.0;

    // FIT WINDOWS, half widths in volts
    // Each polynomial holds over the swing that it was fitted on. Beyond it the controlling voltage
    // stays at the window's edge, so that a DC search cannot settle on the polynomials' far roots.
    parameter real window_u = 1.0e3;
    parameter real window_w = 1.0e3;
    parameter real window_v = 1.0e3;
    parameter real window_p = 1.0e3;
    parameter real window_q = 1.0e3;
    parameter real window_s = 1.0e3;
    parameter real window_x = 1.0e3;
    parameter real window_y = 1.0e3;
    parameter real window_o = 1.0e3;

    real dv_r, dv_s, dv_x, dv_y, dv_o;
    real dv_ga, dv_gb, dv_gm;
    real u, u2, u3, u4, u5, w, w2, w3, w4, w5;
    real v, v2, v3, v4;
    real p, p2, p3, q, q2, q3, q4, q5;
    real cs, cx, cy, co;

    analog begin
        // OPERATING POINT
        dv_r = V(rint, vss) - v0_r;
        dv_s = V(s, vss) - v0_s;
        dv_x = V(x, vss) - v0_x;
        dv_y = V(y, vss) - v0_y;
        dv_o = V(out, vss) - v0_o;

        // GATES
        // Real ratios: at 7.25 GHz the gates' phase against the ports is under half a degree, and a
        // ddt() here, raised to powers in the devices, stalls the trapezoidal rule.
        dv_ga = ka_r * dv_r + ka_s * dv_s + ka_x * dv_x + ka_y * dv_y + ka_o * dv_o;
        dv_gb = kb_r * dv_r + kb_s * dv_s + kb_x * dv_x + kb_y * dv_y + kb_o * dv_o;
        dv_gm = km_r * dv_r + km_s * dv_s + km_x * dv_x + km_y * dv_y + km_o * dv_o;

        // LINEAR NETWORK
        I(rint, vss) <+ i0_r + g_rr * dv_r + g_rs * dv_s + g_rx * dv_x + g_ry * dv_y + g_ro * dv_o
                      + c_rr * ddt(V(rint, vss)) + c_rs * ddt(V(s, vss)) + c_rx * ddt(V(x, vss))
                      + c_ry * ddt(V(y, vss)) + c_ro * ddt(V(out, vss));
        I(s, vss) <+ i0_s + g_sr * dv_r + g_ss * dv_s + g_sx * dv_x + g_sy * dv_y + g_so * dv_o
                   + c_sr * ddt(V(rint, vss)) + c_ss * ddt(V(s, vss)) + c_sx * ddt(V(x, vss))
                   + c_sy * ddt(V(y, vss)) + c_so * ddt(V(out, vss));
        I(x, vss) <+ i0_x + g_xr * dv_r + g_xs * dv_s + g_xx * dv_x + g_xy * dv_y + g_xo * dv_o
                   + c_xr * ddt(V(rint, vss)) + c_xs * ddt(V(s, vss)) + c_xx * ddt(V(x, vss))
                   + c_xy * ddt(V(y, vss)) + c_xo * ddt(V(out, vss));
        I(y, vss) <+ i0_y + g_yr * dv_r + g_ys * dv_s + g_yx * dv_x + g_yy * dv_y + g_yo * dv_o
                   + c_yr * ddt(V(rint, vss)) + c_ys * ddt(V(s, vss)) + c_yx * ddt(V(x, vss))
                   + c_yy * ddt(V(y, vss)) + c_yo * ddt(V(out, vss));
        I(out, vss) <+ i0_o + g_or * dv_r + g_os * dv_s + g_ox * dv_x + g_oy * dv_y + g_oo * dv_o
                     + c_or * ddt(V(rint, vss)) + c_os * ddt(V(s, vss)) + c_ox * ddt(V(x, vss))
                     + c_oy * ddt(V(y, vss)) + c_oo * ddt(V(out, vss));

        // M1A
        u = min(max(dv_s - dv_ga, -window_u), window_u);
        w = min(max(dv_x - dv_ga, -window_w), window_w);
        u2 = u * u;
        u3 = u2 * u;
        u4 = u3 * u;
        u5 = u4 * u;
        w2 = w * w;
        w3 = w2 * w;
        w4 = w3 * w;
        w5 = w4 * w;
        I(x, s) <+ a_1_0 * u + a_0_1 * w
                 + a_2_0 * u2 + a_1_1 * u * w + a_0_2 * w2
                 + a_3_0 * u3 + a_2_1 * u2 * w + a_1_2 * u * w2 + a_0_3 * w3
                 + a_4_0 * u4 + a_3_1 * u3 * w + a_2_2 * u2 * w2 + a_1_3 * u * w3 + a_0_4 * w4
                 + a_5_0 * u5 + a_4_1 * u4 * w + a_3_2 * u3 * w2 + a_2_3 * u2 * w3 + a_1_4 * u * w4
                 + a_0_5 * w5;

        // M1B
        v = min(max(dv_gb, -window_v), window_v);
        v2 = v * v;
        v3 = v2 * v;
        v4 = v3 * v;
        I(x, vss) <+ b_1 * v + b_2 * v2 + b_3 * v3 + b_4 * v4
                   + b_5 * v4 * v + b_6 * v3 * v3 + b_7 * v4 * v3;

        // M2
        p = min(max(dv_y - dv_gm, -window_p), window_p);
        q = min(max(dv_o - dv_gm, -window_q), window_q);
        p2 = p * p;
        p3 = p2 * p;
        q2 = q * q;
        q3 = q2 * q;
        q4 = q3 * q;
        q5 = q4 * q;
        I(y, out) <+ m_1_0 * p + m_0_1 * q
                   + m_2_0 * p2 + m_1_1 * p * q + m_0_2 * q2
                   + m_3_0 * p3 + m_2_1 * p2 * q + m_1_2 * p * q2 + m_0_3 * q3
                   + m_3_1 * p3 * q + m_2_2 * p2 * q2 + m_1_3 * p * q3 + m_0_4 * q4
                   + m_3_2 * p3 * q2 + m_2_3 * p2 * q3 + m_1_4 * p * q4 + m_0_5 * q5;

        // CHARGES
        cs = min(max(dv_s, -window_s), window_s);
        cx = min(max(dv_x, -window_x), window_x);
        cy = min(max(dv_y, -window_y), window_y);
        co = min(max(dv_o, -window_o), window_o);
        I(s, vss) <+ ddt((h_ss_2 + (h_ss_3 + h_ss_4 * cs) * cs) * cs * cs
                 + (h_sx_2 + (h_sx_3 + h_sx_4 * cx) * cx) * cx * cx
                 + (h_sy_2 + (h_sy_3 + h_sy_4 * cy) * cy) * cy * cy
                 + (h_so_2 + (h_so_3 + h_so_4 * co) * co) * co * co
                 + h_s_sx * cs * cx + h_s_yo * cy * co);
        I(x, vss) <+ ddt((h_xs_2 + (h_xs_3 + h_xs_4 * cs) * cs) * cs * cs
                 + (h_xx_2 + (h_xx_3 + h_xx_4 * cx) * cx) * cx * cx
                 + (h_xy_2 + (h_xy_3 + h_xy_4 * cy) * cy) * cy * cy
                 + (h_xo_2 + (h_xo_3 + h_xo_4 * co) * co) * co * co
                 + h_x_sx * cs * cx + h_x_yo * cy * co);
        I(y, vss) <+ ddt((h_ys_2 + (h_ys_3 + h_ys_4 * cs) * cs) * cs * cs
                 + (h_yx_2 + (h_yx_3 + h_yx_4 * cx) * cx) * cx * cx
                 + (h_yy_2 + (h_yy_3 + h_yy_4 * cy) * cy) * cy * cy
                 + (h_yo_2 + (h_yo_3 + h_yo_4 * co) * co) * co * co
                 + h_y_sx * cs * cx + h_y_yo * cy * co);
        I(out, vss) <+ ddt((h_os_2 + (h_os_3 + h_os_4 * cs) * cs) * cs * cs
                 + (h_ox_2 + (h_ox_3 + h_ox_4 * cx) * cx) * cx * cx
                 + (h_oy_2 + (h_oy_3 + h_oy_4 * cy) * cy) * cy * cy
                 + (h_oo_2 + (h_oo_3 + h_oo_4 * co) * co) * co * co
                 + h_o_sx * cs * cx + h_o_yo * cy * co);

        // SUPPLY
        I(vdd, vss) <+ idd;

        // NOISE
        // The branch carries its noise alone. A V(rfin, rint) <+ 0.0 beside it makes OpenVAF
        // drop the noise without a word, and the branch is a short without it.
        V(rfin, rint) <+ white_noise(noise_v * noise_v, "input");
    end
endmodule
