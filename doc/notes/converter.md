# Converter: transfer error at the fast corner

The converter holds the voltage at which C leaves node s at the end of p1, first on C_H1 (h1) and then, on p2,
on C_H2 (vsample). Its row transfer compares vsample, read in the hold, with I/(f C) of a copy of C, for 16 nA
into s and phases at 100 kHz, within 2%.

## Problem

The sign-off run of the first cut read -3.6% at fast and -1.2% at typical and slow on the extracted layout.
Schematic runs of the same bench, made while designing with the kit's corner header, read -3.33% at fast,
-0.76% at typical and -0.79% at slow.

## Cause

A copy of the bench with ammeters on every device terminal at s, c, h1 and vsample gave these currents at fast
(ff, 1.32 V, 70 C) on the first cut, as averages while the path leaks:

| path | current | while |
|---|---|---|
| clear pair from s to vss | 60 pA | always |
| xs1, from s into c | 139 pA | p2 high |
| xs2, from c to vss | 114 pA | p1 high |
| xcc1, from c to vss | 114 pA | p1 high |
| clear pair from h1 to vss | 57 pA | always, drawn from s through xt1 during p1 |

Together they take about 270 pA from the 16 nA, so s ended p1 at 87.38 mV against 88.90 mV (-1.71%). The h1
clear pair then drooped h1 and vsample by 0.31 mV during p2, and the charge that xt2 injects when p2 falls
lowered vsample on its 0.14 pF by another 0.92 mV. Each device in these paths is a minimum lv NMOS with its
gate at the level of its source, which leaks about 120 pA at ff and 70 C. At typical and slow the leakage is
below 7 pA, and the -0.76% is the xt2 step alone (0.72 mV at typical, 0.64 mV at slow).

Longer channels do not help. At ff and 70 C, with the gate at vss and 87 mV across it, a 0.15 um wide lv NMOS
leaks 117 pA at 0.13 um, 0.81 nA at 0.26 um and 2.6 nA at 1 um, because the threshold is highest at minimum
length. Two minimum devices in series leak 58 pA. Thick-oxide clear devices are not allowed, because the
circuit uses sg13_lv devices only.

## Fix

- The clear pairs of s, c and h1 now end on sink, the output of a second inverter driven by enb. sink is at
  vdd while enabled and at vss while disabled. Once enabled, the node side of each pair is its source and the
  gate sits below it, so the pair leaks from sink into the node, about 7 pA at fast with s at 87 mV, and no
  longer takes charge from it. sink rises only after enb has fallen, so no pair passes a high sink onto a node
  at enable. vsample is still cleared through h1.
- xs1 and xs2 are stacked pairs of minimum devices, which halves their leakage.
- C_H1 is 1.2 pF and C_H2 is 0.32 pF, twice and more than twice the first cut's, so the xt2 step is 0.34 mV at
  typical and 0.43 mV at fast. C_H2 with the amplifier gate of about 60 fF stays at a third of C_H1.

After the fix s ends p1 at 88.79 mV at fast (-0.12%), and the xt2 step is most of what is left.

| transfer_error_pct | typ | slow | fast |
|---|---|---|---|
| schematic, first cut | -0.76 | -0.79 | -3.33 |
| schematic, this revision | -0.39 | -0.36 | -0.63 |
| extracted, sign-off run, first cut | -1.2 | -1.2 | -3.6 |
| extracted, sign-off run, this revision | -0.55 | -0.50 | -0.82 |
| s_parasitic, extracted, sign-off run, this revision | 0.57 | 0.52 | 0.63 |

At the crossings the bench reads -0.62% (x1), -0.38% (x2) and -0.54% (x3) on the schematic, and -0.83%,
-0.57% and -0.68% on the extracted netlist of the sign-off run. These come from scratch runs with the kit's
corner header, as do the schematic rows of the table.

## Side effects

- The bench reads vsample in the hold. During p2 vsample tracks h1 without the xt2 step, so the mean over a
  cycle, which the amplifier integrates, is about half as far off: -0.19% at typical and -0.37% at fast.
- The pole of node s over one cycle is (C_H + C_H1)/(C_H + C_H1 + C), because h1 sits on s during p1. It moves
  from 0.375 to 0.47. The hold pole stays at about 0.24. The loop model must take both from a step response of
  this revision.
- The supply current beyond the 16 nA into s is 20 pA at typical and 1.34 nA at fast, against 14 pA and
  0.97 nA before, mostly the off NMOS of the sink inverter.
- hold_droop at fast reads +0.116% of vref (signoff sim, schematic), against +0.209% for the first cut in a
  scratch run.
- A disable of 15 us clears s, c, h1 and vsample to below 2 uV at every corner, and none of them rises above
  0.3 mV at the next enable.

## Left open

- Dummies gated by the opposite phase, with xt1 and xt2 at 0.3 um and 0.15 um dummies, overcorrected the
  injection to +0.62% at typical and +0.94% at fast with the bench's 20 ns phase edges. Their balance depends
  on the edge rate, so they are not used. With 2 ns phase edges this revision reads -0.53% at typical and
  -0.80% at fast on the schematic.
- The held figure stays outside the converter line of the budget in the architecture (0.3%), at every corner.
