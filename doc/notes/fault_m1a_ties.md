# Planted tie fault beside M1a

## What failed
We meant to drop one substrate tie beside M1a, so that the project's LU.b check would flag part of M1a's N+. In the drawn core no single tie does that. M1a sits inside its own p-type guard ring and has a tap strip under each of its three rows. With any one of these gone, M1a's N+ still lies within 2.5 um of a tie. With all seven gone, it still lies within 16.1 um of MR1's tap strip and of M2's substrate ring.

The first fault entry then passed its command on the clean copy as well. The check prints a summary line for each rule, and the clean line "LU.b: clean (...)" already holds the text LU.b.

## Fix
The planted fault leaves out M1a's three strips and its guard ring, and also M2's p-type ring. MR1's strip stays. The lower right part of M1a's bottom row then lies 23.0 um from MR1's strip. The check prints one LU.b violation and exits 1. The fault entry waits for "LU.b violation", which only a violation prints.

The kit's own DRC of the same patched layout reports no violation, LU.b included. Part of each N+ area still lies within 20 um of a tie, and that is all the kit's rule asks.
