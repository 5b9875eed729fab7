# Verilog-A model of the core

The model (model/noolin.va, module `noolin_core_model`) stands in for the extracted core in the trim search and the mismatch run. It holds the core's linear network at its operating point, reduced to the five signal ports, and the nonlinear devices as polynomials. The lumped inductors, the 50-ohm source and the mixer load stay outside it, as they do around the extracted core, so the model and the transistors run in the same two-tone deck (benches/trim_two_tone.sp). `make model` compiles it with OpenVAF into build/model/noolin.osdi. The model is the core with en high. Its wrapper takes the core's place with the same pins, and leaves vpd, the code pins and en unconnected, because each code has a model card of its own and the trim decks hold en high.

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
| v0, i0, idd | operating point of each code's source AC run, currents at the zero-volt sense sources in each signal pin |
| a, m | DC grids of M1a (source at Ls's return, drain at Ld's return) and M2 (y and out), least squares over 1.2 times the two-tone swing |
| b | M1b's gate and drain swept together through the forced vpd, the current at x less the current at s |
| k | AC runs at 7.25 GHz with five excitations (the source, then current into s, x, y and out), gate voltages against port voltages |
| g, c | the same runs, the core's admittance at its pins less what the polynomials' linear terms add, split into real part and imaginary part over omega |
| h_kj_n | the core's capacitance from port j to port k at levels of j, fitted to third order over j's window and integrated, less its linear part. One sweep moves s (15 levels of Ls's return), one moves x and y together (11 levels of Ld's return) and one moves out (11 levels of Lo's return), each at the default code. A DC sweep gives the port voltages at the levels. Each level runs the four injection ports and keeps rfin's column, that of the linear input capacitor, from the default code's network, which is also the level at zero |
| h_k_sx, h_k_yo | the slope of the capacitance from x to k over the level of s, and from y to k over the level of out |
| noise_v | the transistors' input noise at 7.25 GHz at the picked code, less the mixer load's |
| window_u to window_o | the half width of each fit, 1.2 times the two-tone's peak or at least 0.1 V (0.13 V for M1b). The charges use the windows of the port voltages (window_s, window_x, window_y and window_o) |

The network is exact at 7.25 GHz. At 14.4 GHz the core's measured admittance differs from G + jwC mainly in the input capacitor's series loss, and at 100 MHz the inductors hold the ports.

## Trim code
The search ranks the codes on the model's two-tone. The transistors then run a two-tone at the model's pick and at its neighbours with M1b on (codes 1 to 15), and the trim keeps the code of the highest transistor IIP3. A tie keeps the search's code, then the lower code. The bench prints the kept code as code and the model's pick as search_code, and model_error_db is read at the kept code. At tt it also runs code 0.

The transistor two-tones run as up to three decks side by side (TRIM_DECKS lowers the count), each with its own folder, and each checks its operating point against the search's.

## Agreement
The trim bench prints model_error_db, the model's IIP3 less the transistors' at the kept code. In the sign-off run of commit f6340ef, before the charges, it read 0.56 dB at tt, 1.02 dB at ss_hot, 1.26 dB at ss_cold and 1.13 dB at ff_cold, and the model read high where the cancellation is deep. With L2 at 1.15 nH it read 2.03 dB high at tt and 1.42 dB high at ss_cold.

The charges at s, x, y and out closed most of that gap (note on the charges of the core missing from the model). The figures below come from the extracted core with the charges in the model.

| case | search code | kept code | transistors at the kept code (dBm) | model there (dBm) | error (dB) | source |
|---|---|---|---|---|---|---|
| L2 1.15 nH, tt | 8 | 8 | 15.45 | 15.10 | 0.35 | model two-tones of the new characterisation against a transistor curve, kept code read off the curve |
| L2 1.15 nH, ss_cold | 14 | 14 | 9.78 | 9.68 | 0.10 | the same |
| L2 1.1 nH, tt | 7 | 8 | 15.06 | 14.42 | 0.65 | trim bench |
| L2 1.1 nH, ss_cold | 12 | 13 | 9.67 | 9.47 | 0.20 | trim bench |
| L2 1.1 nH, ss_hot | 11 | 12 | 11.69 | 11.86 | 0.18 | trim bench |
| L2 1.1 nH, ff_cold | 7 | 8 | 16.69 | 16.36 | 0.34 | trim bench |

With L2 at 1.15 nH the model is within 0.64 dB of the transistors at every code at tt and within 0.32 dB at ss_cold, and it peaks at the transistors' best code at both corners. With L2 at 1.1 nH at tt it reads 0.27 dB low at its pick (code 7) and 0.65 dB low at code 8, where the transistors peak, and the confirmation keeps code 8. Against the recorded IIP3 sweep (doc/runs/iip3_sweep.md) it is within 0.65 dB at every code at tt. At ss_cold it reads 0.07 dB low at its pick (code 12) and 0.20 dB low at code 13, where the transistors peak, and it is within 0.39 dB of the sweep at every code (code 0). At ss_hot it is within 0.39 dB of the sweep at every code. At ff_cold it reads 1.03 dB high at its pick (code 7, 17.56 against 16.53 dBm) and within 0.53 dB at every other code, so the confirmation there keeps code 8 and gives nothing away against the sweep. The model's miss at code 7 there is still open. We have not run the crossings with the charges.

On the design kept (M1b of two 1.0 um fingers, Lo 6 nH, Ls 2.35 nH), the sign-off run of commit b71aafe reads the model 0.99 dB from the transistors at tt (code 10), 0.13 dB at ss_hot, 0.25 dB at ss_cold and 1.39 dB at ff_cold (code 8), within the specification's 1.5 dB and above the 1.0 dB that we aim at at ff_cold. The crossings read 0.96 dB or less (make crossings on commit de30c9f). At tt and ff_cold the model reads low and high on the peak's two flanks, where the transistors' peak is sharpest.

The trim bench at tt took 297 s of wall time with two decks of transistor two-tones side by side, against about 4 minutes before, and 458 s of ngspice CPU, of which the four transistor two-tones took 346 s. The search took 112 s of ngspice CPU at tt and 115 s at ss_cold against about 77 s and 80 s before, as the three sweeps of levels hold 39 levels where the out sweep held 17. The trim bench at ss_cold took 285 s of wall time. The deck now runs fewer operating points at the levels and none of its own at each code, which cut the search's CPU by 27 % at tt and 23 % at ss_cold in runs side by side with the deck before (about 79 s and 108 s against the 108.6 s and 141.0 s of the bench before, on a shared machine) and moved the model's IIP3 by at most 0.002 dB at tt and 0.003 dB at ss_cold at any code (note on the run time of the trim search with the charges).
