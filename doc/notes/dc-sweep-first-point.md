# First point of a DC sweep off the biased solution

The mirror bench reported a ratio error of -9.4% at 1.08 V, at the first point of its sweep of node s
only. The next point was within 0.02%.

Cause: the first point of a DC sweep is solved from scratch through source stepping and landed on an
unsettled solution of the start-up node. The later points start from their neighbour.

Fix: the sweeps in the mirror and mismatch benches start one step below the range they measure, and the
measurements cover the measured range only.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
