# Phase generator benches: start-up and ring control

## Start from a supply ramp

Both phase generator benches of the timer configuration (phases_range and phases_current) start every run
from a supply that ramps from zero over 10 us, with ngspice's initial conditions (uic) in place of an
operating point. en rises 5 us after the ramp ends.

The operating point with en low did not converge at ss and 0 C. With en low the reference and the ring
carry no bias, and their nodes and the ring node ck sit at levels set by leakage alone. ngspice then fell
back on a transient operating point, which at one revision left the latches metastable and at another
failed too. The same deck converged at typical and fast, and with either the ring or the phase generator
left out.

A 2 us ramp stopped on 'timestep too small' at 1.2 us at node s of the converter at ss and 0 C, after the
converter's clear devices moved to a return node of their own. A 10 us ramp ran at every corner.

## Ring control in the current bench

The current row holds the phase generator near the frequency at which the loop locks, so the bench runs
the ring at 1/(RC) of the copies of R and C at each corner. A fixed vctrl of 0.22 V ran the ring at 99 kHz
at typical, at about 245 kHz at fast, where 1/(RC) is 164 kHz, and at about 35 kHz at slow, where it is
68 kHz. The bench now finds vctrl in three runs:

1. With the phase generator held off by an enable of its own, vctrl ramps from 0.1 V to 0.4 V over 200 us.
   Each ck period gives one frequency at the vctrl of its middle, and the level of 1/(RC) is interpolated
   on the logarithm of frequency. This run also reads R at vref and C.
2. The ring runs alone at that level, and one secant step on the ramp's slope corrects it. The first run
   alone left the ring 8% to 10% fast.
3. The phase generator runs at the corrected level, and its supply is averaged over the last ten clk cycles.

The first two runs have no fast edge and take a 10 ns step ceiling. With 50 ns the first run stopped on
'timestep too small' at a ring node at fast, once the ring carried 9.8 fF of MIM on each node.

| Corner | 1/(RC) (kHz) | clk in the current run (kHz) |
|---|---|---|
| typ | 100.0 | 100.4 |
| slow | 68.4 | 69.4 |
| fast | 163.6 | 164.0 |

## Records and step ceilings

With 9.8 fF of MIM on each ring node the floor at ss and 0 C is near 10 kHz, so the floor record of the
range bench is 700 us, which holds the two start-up cycles and five counted ones. The ring then takes
some 60 us to reach its top after enable, and cycles counted during that time gave delays of a quarter
of the final period at typical. The top record is therefore saved from 85 us to 135 us, eight periods
at the top at ss and 0 C. The bench then takes about 9 minutes at ss and 0 C on this machine, close to
its 10-minute limit, which a run with a 760 us floor and a 210 us top record exceeded.

The runs with the phase generator at speed have snaps of sc, clock edges and phase edges within one step.
With a 5 ns ceiling the current run stopped on 'timestep too small' at a clock edge at fast (139 us), and
the range bench's top run at a snap at slow (62 us). The note 'Solver stops at fast edges with the OSDI
transistor model' gives the mechanism: a step whose first attempt fails across the onset of a fast edge
is never recovered. A 2 ns ceiling on those runs ran them to their end. The floor run keeps 5 ns, which
ran to its end, since a 2 ns floor run would not fit the bench's time.

The current bench of the first cut stopped at fast at the clock edge as well, while sd crossed and cb
began to fall, with the ring at 245 kHz. Saving every node up to that stop showed sc crossing the
regenerative stage over 100 ns with 1 uA to 2 uA of crowbar current.

## Crossings

The block's edges bench (4 nA into iphase, ck at 100 kHz with 1 us ramps) ran once on the schematic at each
crossing of the corners.

| Crossing | Missed periods | Gap (ns) | Delay from ck (ns) |
|---|---|---|---|
| ff, 1.08 V, 70 C, bcs passives | 0 | 111.9 | 815 |
| ss, 1.08 V, 0 C, bcs passives | 0 | 128.9 | 843 |
| ff, 1.32 V, 70 C, wcs passives | 0 | 101.2 | 907 |

The figures in this note come from ngspice runs of copies of the benches made while designing and from runs
of the two benches of the timer configuration, not from a whole sign-off run.
