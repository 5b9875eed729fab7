# Operating point and time steps of the model

## What failed
- At tt, code 1, the model's two-tone wrote an operating point with s at -0.75 V and x at -0.76 V, and its transient then stopped with "timestep too small" at the mixer supply. Codes 0, 2, 5 and 6 ran.
- With a .nodeset at the characterised operating point, mismatch sample 28 still settled at code 2 with x at 3.1 V, which takes about 1.6 A through L2 and Ld.
- With that fixed, the model's two-tone at ss_cold, code 1, still stopped with "timestep too small" 20 fs into the transient, at OpenVAF's implicit equation inside the model.

## Cause
- The device polynomials are fitted over 1.2 times the two-tone swing (tens of millivolts at s). Far outside it the fifth- and seventh-order terms admit other DC solutions, and Newton's first steps from zero reached one of them.
- The gates moved by the port voltages and by ddt() of them. Inside the devices these terms are raised to powers, so OpenVAF turns them into implicit equations, which the trapezoidal rule rings on. Their part of the gate voltage at 7.25 GHz was under half a degree of phase.

## Fix
- Each model card sets .nodeset at the operating point that the characterisation measured, and the two-tone holds the model's operating point at s and x to 1 mV of it, so a run that settled elsewhere fails.
- Each polynomial's controlling voltages stay inside the window that it was fitted on (window_u to window_o, the fit's half widths). The two-tone swings inside the windows, so the model reads as before (codes 0, 7 and 8 at tt within 0.01 dB), and the device currents stay bounded in the DC search.
- The gates follow the ports by real ratios (ka, kb and km). The admittance that the devices' linear terms add is computed with the same real ratios, so the network takes the rest and the model stays exact at 7.25 GHz.
