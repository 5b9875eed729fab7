# Verilog-A model of the core

The model (model/noolin.va, module `noolin_core_model`) stands in for the extracted core in the trim search and the mismatch run. It holds the core's linear network at its operating point, reduced to the five signal ports, and the nonlinear devices as polynomials. The lumped inductors, the 50-ohm source and the mixer load stay outside it, as they do around the extracted core, so the model and the transistors run in the same two-tone deck (benches/trim_two_tone.sp). `make model` compiles it with OpenVAF into build/model/noolin.osdi.

## Ports and equations

| port | net of the core |
|---|---|
| rfin | input, behind the input noise source |
| s | M1a's source, Ls and Cin |
| x | M1a's drain, M1b's drain and Cc |
| y | M2's source, L2 and Ld |
| out | M2's drain, Ro, Lo and the mixer load |
| vdd, vss | supply |

Every voltage is a deviation from the operating point (v0_n). With n and m running over the ports r, s, x, y and o:

- The current into the model at port n is i0_n + sum over m of (g_nm dv_m + c_nm d(v_m)/dt).
- The gates of M1a, M1b and M2 move with the ports by real ratios: dv_ga = sum of ka_m dv_m, and likewise kb and km. At 7.25 GHz their phase against the ports is under half a degree.
- M1a carries sum of a_ij u^i w^j from x to s, with u = dv_s - dv_ga and w = dv_x - dv_ga, up to fifth order.
- M1b carries sum of b_n dv_gb^n from x to vss, up to seventh order.
- M2 carries sum of m_ij p^i q^j from y to out, with p = dv_y - dv_gm and q = dv_o - dv_gm, up to fifth order and third order in p.
- Each of s, x, y and out carries a charge beyond the network's linear part. At port k it is the sum over the ports j of h_kj_2 dv_j^2 + h_kj_3 dv_j^3 + h_kj_4 dv_j^4, plus h_k_sx dv_s dv_x (M1a's source and drain) and h_k_yo dv_y dv_o (M2's source and drain).
- The supply pin draws idd, and a series source at rfin carries the core's input noise noise_v.
- Each controlling voltage stays inside the window that its polynomial was fitted on (window_u to window_o). The two-tone swings inside the windows, and the DC search cannot settle on the polynomials' far roots.

## Parameters from the core

The search characterises the extracted core at each code in one deck (benches/trim_characterise.sp) and tools/trim.py turns the sweeps into one parameter set a code.

| parameters | from |
|---|---|
| v0, i0, idd | operating point, currents at the zero-volt sense sources in each signal pin |
| a, m | DC grids of M1a (source at Ls's return, drain at Ld's return) and M2 (y and out), least squares over 1.2 times the two-tone swing |
| b | M1b's gate and drain swept together through the forced vpd, the current at x less the current at s |
| k | AC runs at 7.25 GHz with five excitations (the source, then current into s, x, y and out), gate voltages against port voltages |
| g, c | the same runs, the core's admittance at its pins less what the polynomials' linear terms add, split into real part and imaginary part over omega |
| h_kj_n | the core's capacitance from port j to port k at levels of j, fitted to third order over j's window and integrated, less its linear part. One sweep moves s (15 levels of Ls's return), one moves x and y together (13 levels of Ld's return) and one moves out (11 levels of Lo's return), each at the default code with an AC network at every level |
| h_k_sx, h_k_yo | the slope of the capacitance from x to k over the level of s, and from y to k over the level of out |
| noise_v | the transistors' input noise at 7.25 GHz at the picked code, less the mixer load's |
| window_u to window_o | the half width of each fit, 1.2 times the two-tone's peak or at least 0.1 V (0.13 V for M1b). The charges use the windows of the port voltages (window_s, window_x, window_y and window_o) |

The network is exact at 7.25 GHz. At 14.4 GHz the core's measured admittance differs from G + jwC mainly in the input capacitor's series loss, and at 100 MHz the inductors hold the ports.

## Agreement

The trim bench prints model_error_db, the model's IIP3 less the transistors' at the picked code. In the sign-off run of commit f6340ef it read 0.56 dB at tt, 1.02 dB at ss_hot, 1.26 dB at ss_cold and 1.13 dB at ff_cold, within the specification's 1.5 dB and above the 1.0 dB that we aimed at at three corners. The recorded IIP3 sweep (doc/runs/iip3_sweep.md) shows the model's peak one or two codes from the transistors' (7 against 8 at tt, 10 against 12 at ss_hot, 14 against 13 at ss_cold, 7 against 8 at ff_cold), and the search gives away at most 0.43 dB. At the crossing of fast transistors and slow passives the model read 2.43 dB high.

The model reads high where the cancellation is deep. With L2 at 1.15 nH it read 2.0 dB high at tt, so the design was not tuned further on the model alone. We found two effects that it leaves out.

- The transistors put 8 to 10 dB more second harmonic at out and less at y than the model. M2's second-order current at 14.5 GHz does not leave the channel at the drain as it enters at the source, which a quasi-static polynomial from y to out cannot hold. The second harmonic returns into the third-order products through the mixer load and M2.
- M1a's gate-source charge makes the capacitance at s fall by about 320 fF/V. Adding it as a charge at s moved the model by 0.3 to 0.8 dB at codes 0, 5 and 6 without better agreement overall, so the model leaves it out.
