# Output-node distortion missing from the trim composition

This note describes the composition before attempt 3. The note on post-distortion attempt 3 covers the terms then added at the output node.

The figures below are of the first cut. With the 3.5 um M1b of the second attempt the same missing term makes the search pick code 7 at tt, while the transistor two-tone rises up to code 15. The note on post-distortion attempt 2 covers it.

## What failed
The trim search composes the DC fits of M1a, M1b and M2 with the AC network and picks the code of the highest predicted IIP3. At tt it picks the same code as the transistor two-tone (code 8, both curves peak there), but it reads 1.7 dB high at the peak and 6.7 dB high at code 0. At ss_cold its peak lies at code 13 (vpd 0.75 V), while the transistor peak lies near 0.73 V (code 11), which is 28 mV wide at 1 dB below its top. The pick there reads 10.6 dBm against a peak of 12.8 dBm.

## Cause
We compared the products of a code-0 transistor two-tone at tt with the composition, node by node. They agree at s (-62.8 against -62.2 dBc), at x (-49.6 against -51.7 dBc) and at y (-48.2 against -50.7 dBc). At out the transistors read -54.1 dBc and the composition -67.5 dBc. The output node swings about 0.32 V per tone (0.65 V peak), nearly twice the swing that the plan's mixer load was sized for, and the composition holds no distortion there: M2 is fitted over its source alone, and the mixer load and the junction capacitances are linear in it.

## Attempt not kept
We returned Lo through a 0 V bench source, swept M2's drain over 1.8 V against its source, and fitted M2 to total order 5 in both voltages. The predicted IIP3 then jumped from code to code (from -18 to +11 dBm), because a fifth-order polynomial cannot follow M2 over a drain swing that takes it near its triode edge. We went back to the fit over the source.

## Open
The model needs the output node's own distortion (M2's drain, the mixer load's gate charge and current) before its agreement row can hold, and a lower swing at out (a smaller output tank impedance, or a tap) would shrink the term on the transistors too.
