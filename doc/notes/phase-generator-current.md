# Phase generator: supply current at the fast corner

## Design

The ring node ck ramps over several hundred ns, so every gate on the way to the clock edge must either be
starved or see a fast input. The phase generator now works in three steps:

1. The sharpening stage (two starved units on each side) moves sc off its rail once ck is close to the
   other rail. Until then sc is held by a minimum device driven by sd, in series with one gated by ck.
2. An edge detector sees sc leave its rail by one threshold and snaps sc across through a path parallel to
   the hold. Each detector draws one unit against its input device, and sd cuts it once the snap is done.
3. The regenerative stage, the clock driver and the NOR latch then see edges of a few ns only.

The current that is left is the charge of the clock net, p1 and p2, the half unit of the PMOS bias diode,
the two sharpener units while ck crosses, and leakage.

## Failure

With the ring at 1/(RC) of the copies, the first cut drew 90.8 nA at the fast corner (ff, 1.32 V, 70 C)
against the 25 nA line, 8.8 nA at slow and 24.8 nA at typical. Splitting the block's supply by stage
(ring at its top, about 250 kHz) gave this picture:

| Stage | Current (nA) |
|---|---|
| regenerative stage, 0.15 um by 3 um | 30.2 |
| clock driver | 28.5 |
| sharpening stage, twelve units | 20.8 |
| bias | 4.4 |
| latch, both phases | 7.2 |

The sharpener took sc over 100 ns to 300 ns, while the unstarved regenerative stage crossed its
threshold with about 1 uA of crowbar current, and its slow output edge did the same to the clock driver.
About 12 nA of the total was static. A minimum lv NMOS leaks 0.3 nA at ff and 70 C (0.15 um wide), while a
0.5 um to 3 um long one leaks 2.4 nA to 3.7 nA, so the 3 um long stage leaked more than any short device.
A minimum lv PMOS leaks 0.4 nA and a 0.5 um long one 0.07 nA.

A first snap, with sd alone driving the hold devices and a 0.5 um long regenerative stage, still drew
49 nA in a block-alone run at fast, because sc had to cross half the supply on the sharpener units before
sd answered.

## Fix

The edge detectors above, two sharpener units in place of twelve, minimum NMOS everywhere they are off
for long, 0.5 um long PMOS where they need no speed, and a clock driver of minimum width. A quarter unit
in the bias diode saved another 2 nA at fast, but at ss and 0 C rb then took 25 us after enable to settle
on the gates of its units, and the phases did not start until it had, so the diode keeps half a unit.

## Results

| Run | typ | slow | fast |
|---|---|---|---|
| first cut, phases_current (nA) | 24.8 | 8.3 | 90.8 (at 170 kHz) |
| this design, phases_current (nA) | 9.24 | 5.41 | 22.31 |
| this design, clk (kHz) | 100.4 | 69.4 | 164.0 |

The first-cut figures and the breakdown come from ngspice runs of copies of the benches made while
designing. The figures of this design come from runs of the phases_current bench of the timer
configuration on the schematic, not from a whole sign-off run.
