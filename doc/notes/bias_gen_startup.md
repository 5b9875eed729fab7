# Start-up of the beta multiplier

## Design
The start-up device MST (NMOS, drain at the PMOS gate line, source at the NMOS gate line) conducts while a weak pull-up (MPS, 0.5 uA) holds its gate high. Once the NMOS gate line rises, MNS pulls that gate to ground and MST sits at a gate-source voltage near -0.3 V. MPS's 0.5 uA is the only static cost.

## What was run
The bias-only deck and the start-up bench on the whole macro were run at tt, ss_hot, ss_cold and ff_cold, from a 20 us and a 10 ns supply ramp. The reference reached its operating point from both ramps at every corner. The macro's current was already within 5% of its final value at the end of the slow ramp, and settled within 0.15 us after the fast one.

## The planted start-up fault does not stall the reference
With MST's gate tied to its own source, the reference still starts on the slow ramp at every corner, and the macro's supply current 10 us after the ramp is the same as in the correct design (6.73 mA at tt, 4.02 mA at ss_cold). The start-up fault therefore does not make startup_current fail.

The cause is the loop gain of the beta multiplier near zero current. In weak inversion MN2 has the same gate voltage as MN1, four times its width and a negligible drop on R, so the loop gain is about 4. MN1 also carries less than MN2 while its drain is near 0 V. The zero-current state is unstable, and the subthreshold current grows as VDD rises (at ss_cold it takes over between 13 and 15 us into the ramp, near 0.75 V). ngspice's gmin does not reach the kit's OSDI devices (1e-9 and 1e-18 gave the same waveform), so the start comes from the models' own subthreshold and junction currents.

Without MST the fast ramp settles more slowly (1.8 us instead of 0.14 us at ss_cold), which is still inside the specification's 10 us.

In a cascoded variant of the core (see the note on headroom of the bias mirrors), the same fault left the reference near 1 nA 10 us after the slow ramp at ss_cold, while at tt it still started. That core was not kept.
