# Headroom of the bias mirrors at 1.08 V

## What failed
With the NMOS bank of the beta multiplier at 1.75 A/m (MN1 11 um at L = 1 um, 19 uA, gm/ID 15 at tt), the vb2 sink MN3 had Vds - Vdsat of 92 mV at ss_hot. Its drain is vb2, which sits only one PMOS Vsg (M2's replica, 0.82 V) below a 1.08 V supply, so vb2 fell to 0.26 V while MN3's Vdsat (PSP vdss) was 0.17 V.

## Fix
We nearly halved the density of the whole NMOS bank: MN1 18 um and MN2 72 um at L = 1 um with 4.5 um fingers, near gm/ID 18 at tt, and MN3 in the same fingers. MN3's Vdsat fell to 0.15 V at ss_hot. After the RF devices moved to M1a at 300 um and M2 at 96 um (32 uA/um in MR2, so vb2 rose), the smallest margins of saturated devices in the bias-only deck are:

| corner | device | Vds - Vdsat |
|---|---|---|
| tt | MP4 (idac, drain at VDD - 0.3 V) | 156 mV |
| ss_hot | MP4 | 134 mV |
| ss_hot | MN1 | 147 mV |
| ss_hot | MN3 (vb2 sink) | 184 mV |
| ss_cold | MP4 | 184 mV |
| ff_cold | MN1 | 163 mV |

The MP4 rows describe the first cut's idac source (40 um on pgate). The second attempt gave MP4 its own gate line at 0.14 A/m, so it holds the string's top at 0.84 V at ss_hot with 105 mV above Vdsat (see the note on post-distortion attempt 2).

## Cascoded core, not kept
A cascode on MN2 (gate from a stacked diode pair fed by a half-unit PMOS leg) cut the supply sensitivity of the reference current at tt from ±5.5% to ±1.6% over 1.08 to 1.32 V, and the spread of gm(MN1) times R over the four corners from 8% to 4%. It left the cascode 55 mV above Vdsat at ss_hot and 75 mV at ss_cold, because the cascode and MN2 share the 0.54 V between the PMOS gate line and the resistor. We kept the plain core.
