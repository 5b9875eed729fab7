# Trim search at the slow, cold crossing

## What failed
The first run of `make crossings` could not finish the trim bench at ss, 1.08 V, -20 C with typical passives. On one tree the search deck spent over 20 minutes in the mixer's input-charge levels and signoff ended it. On the next it stopped with an operating point that fell back to a transient, after ngspice reported a singular matrix at the internal node of the mixer load's bias resistor and at its tail node. Every other bench passed at that crossing, and the search ran at the four signed-off corners.

## Cause
The search deck runs KLU, which cut its CPU time by a factor of five on the extraction (note on the run time of the trim search on the extraction). Every operating point in the deck starts from scratch through gmin stepping, because the mixer load's rppd and its ideal tail source leave a singular first step. At this crossing KLU did not get through it. The same deck with Sparse 1.3 finished in 161 s and 201 s in two runs by hand.

We also tried KLU in the transistor two-tone and the function bench. The two-tone at tt stopped at its first step with "timestep too small", so both keep Sparse 1.3.

## Fix
- tools/trim.py runs the search deck once more with Sparse 1.3 when the KLU deck fails. The deck text is the same apart from the solver line, so a mismatch sample draws the same devices. The trim log records the second run.
- A test holds that the first deck carries KLU, the second does not, both have the same control section, and a second failure still fails the bench.
