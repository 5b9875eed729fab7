# Probe names of the wake bench on the extraction

## What failed
The first wake bench named the idac gate as in the schematic (xdut.xcore.xbias.idac_gate). On the schematic it read 0.83 V at tt and a band of 15.7 mV. On the extracted core it still printed a band of 12.7 mV and a wake time, but the transient's table showed that node at 0 V throughout.

## Cause
The extraction is flat and names the net xbias_idac_gate inside noolin_core. ngspice took the schematic's name for a new node, which only the bench's probe current source touched. The band and the wake check then read a floating node, and nothing failed.

## Fix
The bench names the idac gate as the extraction does (xdut.xcore.xbias_idac_gate). vb1, vb2 and vpd are nets of the core's top level or of the macro, so their names are the same in both. The bench also stops with an error if any settled line reads under 0.1 V, because a probe that names no net makes a floating node at 0 V. Every line sits between 0.22 and 1.0 V while the macro runs. A schematic run of the bench now stops at that check, as it should.
