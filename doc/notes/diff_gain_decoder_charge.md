# Charge of the gain lines on vb2

## What failed
The plan has both gate lines of a side swap on one edge, so that their charges cancel on vb2. The cycle bench's first runs (tt, schematic, with M1b at 0.7 um, L2 at 3.2 nH and code 8) showed that they do not. In the 10 ns after a gain edge, both slice groups were nearly off at once.

| after the edge | supply current | vb2 | line rising to VDD | line falling to vb2 |
|---|---|---|---|---|
| before | 9.07 mA | 0.384 V | 0.384 V | 1.200 V |
| 5 ns | 4.34 mA | 0.446 V | 0.971 V | 0.961 V |
| 10 ns | 4.28 mA | 0.451 V | 1.166 V | 0.779 V |
| 30 ns | 8.41 mA | 0.403 V | 1.200 V | 0.412 V |
| 100 ns | 9.08 mA | 0.3845 V | 1.200 V | 0.3845 V |

## Cause
The rising line charges from VDD through its PMOS, and draws nothing from vb2. The falling line empties its 1.2 pF through the NMOS into vb2, so vb2 rises by 67 mV and the falling line waits for bias_gen's diode to pull vb2 back. The charges meet on vb2 from one side only.

## Status
The gain settles within 0.03 dB of the new mode's gain 100 ns after the edge, and the gain_switch row is met at tt. We have not changed the decoder. A fix that keeps vb2 quiet would pull the falling line to VSS for a few nanoseconds before it joins vb2, or feed the lines from a local replica of vb2, and it belongs with the corners, where ss_cold's slower diode stretches the dip.
