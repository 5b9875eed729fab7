# Power-down and wake-up

## Design
The pin en runs the macro when high and powers it down when low. One inverter in bias_gen makes the complement (powerdown), and seven minimum devices (1 um by 0.13 um) clamp the bias lines:

| line | clamped to | clamp | effect |
|---|---|---|---|
| pgate | VDD | PMOS, gate en | the beta multiplier's PMOS, MP3 and so vb1's source are off |
| ngate | VSS | NMOS, gate powerdown | MN1 to MN4 are off, so vb2 and the idac gate lose their sinks |
| sense | VSS | NMOS, gate powerdown | MST stays off between the clamped pgate and ngate |
| vb1 | VSS | NMOS, gate powerdown | M1a and MR1 off |
| vb2 | VDD | PMOS, gate en | M2 and MR2 off |
| idac gate | VDD | PMOS, gate en | MP4 and the string off |
| vpd | VSS | NMOS in trim_dac, gate powerdown | M1b off whatever the code |

MPS, the start-up's weak pull-up, takes powerdown on its gate instead of VSS, so it draws nothing in power-down. With en high every clamp is off on a line that a diode or a decoupling capacitor holds, and its leakage (under 1 nA) moves nothing. The clamps sit in the bias rows beside the devices that drive their lines, so the RF row and its channel are unchanged. The extracted capacitance on s, x, y and out is the same as before to the last digit (sums of the extraction's C lines).

The vpd clamp is needed because the string alone does not take M1b's gate down. With the string unpowered, MP4's leakage runs down it into the diode replica and holds vpd above VSS. On the schematic without the clamp, vpd sat at 0.144 V at ff_cold and 0.131 V at ff, 85 C and 1.32 V, and the off current rose by 2 nA and 72 nA. The plan had estimated 0.3 V and about 1 uA. The clamp takes vpd to within 20 uV of VSS.

## The wake bench
benches/wake.sp holds en low through the operating point and reads the off current as the average supply current over the 100 ns before en rises, in a transient. The edge has 100 ps and comes through the same 1 kOhm drive as the code pins. The transient runs at 2 ns steps without a tone, then a -30 dBm tone starts 3 ns before a 40-period window that opens 1 us after the edge, at 4 ps steps.

The wake time is the last sample at which vb1, vb2, the idac gate or vpd lies outside its band around the level of the settled operating point (en high). Each band is found at the corner itself: a small probe current moves the line by a few mV, and two .ac runs give the gain's slope. The band moves the gain by a quarter of the 1 dB, so that the four lines together stay within 1 dB, and it is capped at 50 mV. vb2 and vpd reach the cap at every corner. The bench also prints the time until vpd is within 4.25 mV (half the DAC's smallest step) as trim_settle_us, which says when the trimmed IIP3 is back.

The tone window is checked against the settled .ac gain at the same code (row wake_gain). The 4 ps steps read 0.03 to 0.05 dB low against it, which is the integration, not the wake-up.

## What was run
`signoff sim signoff/noolin.toml wake --corner C` on the extracted core, on the design of commit 9e0a297:

| corner | off current | wake time | vpd within half a step | gain error at 1 us | band of vb1 | band of the idac gate |
|---|---|---|---|---|---|---|
| tt | 0.160 uA | 0.268 us | 0.348 us | 0.038 dB | 12.1 mV | 12.9 mV |
| ss_hot | 0.454 uA | 0.400 us | 0.496 us | 0.045 dB | 11.7 mV | 18.4 mV |
| ss_cold | 0.0019 uA | 0.476 us | 0.592 us | 0.047 dB | 7.9 mV | 11.3 mV |
| ff_cold | 0.072 uA | 0.179 us | 0.241 us | 0.033 dB | 12.0 mV | 10.4 mV |
| ff, 85 C, 1.32 V | 5.99 uA | 0.177 us | 0.237 us | 0.033 dB | 17.1 mV | 19.1 mV |

Leakage peaks at the fast, hot, high-supply case, as the plan estimated (4 to 7 uA). At the crossings (make crossings on commit caec158) the wake bench read at most 5.41 uA (fast and hot at 1.08 V) and a wake time of at most 0.45 us (slow and cold with typical passives). The noise bench at ss_hot reads 4.694 dB with the clamps, against 4.695 dB on commit cccee97 before them.

## The start-up fault
With MST's gate tied to its own source (tests/faults/startup_gate.patch), the reference does not start from power-down at any corner. In the faults check of the sign-off run of commit 55a695f (extracted), the lines are still off 1 us after the edge, so wake_time reads the whole run (1.0055 us) at all four corners, and the tone gain there reads -15.1 to -15.7 dB. On a supply ramp the same fault goes unseen, because the subthreshold current grows with VDD (note on the start-up of the beta multiplier). The fault is therefore aimed at wake_time, which catches it.

A second fault (tests/faults/startup_in_power_down.patch) leaves the start-up as it was before the power-down: MPS on VSS and no clamp on sense. MST then conducts between the clamped lines, and in the same faults check the off current reads 102 uA (ss_cold) to 312 uA (ff_cold). It is aimed at off_current.
