# Amplifier random offset

## Design that was tried

The amplifier in the circuits is the former one (see Reverted below). The design that was tried had one
4 um by 20 um sg13_lv_pmos a side as its input pair (80 um2), drawn as four 1 um units a side in
common-centroid rows, and a mirror load of four 1.5 um by 60 um sg13_lv_nmos units in series a side (360 um2).
The load kept the ratio of 1/160 of the ring's control device, and the gate current return xgi grew from
0.15 um2 to 0.53 um2 with the load gate area.

## Problem

The row mismatch_budget (3 sigma of the locked-frequency error about its mean, against 4%) was missed at slow.
These figures come from `signoff sim` of the mismatch bench on the former circuits, 50 samples a corner.

| corner | mirror_error_pct sigma | offset_mv sigma | freq_error_pct sigma | mean +- 3 sigma |
|---|---|---|---|---|
| typ | 0.758 | 0.926 | 1.37 | -3.8 to +3.3 |
| slow | 0.877 | 0.928 | 1.55 | -5.17 to +4.14, missed |
| fast | 0.609 | 0.938 | 1.15 | -3.40 to +3.4 |

With vref between 72 mV (slow) and 93 mV (fast), the amplifier offset was the larger term, about 1.3% of
frequency at one sigma.

## Cause

The kit's mismatch model gives a threshold sigma of 2.2 mV um for the lv PMOS and 3.9 mV um for the lv NMOS,
and a width sigma of 4 nm for every device. A scratch bench of the amplifier alone (8 nA into four bias units,
vctrl held at da, 200 samples at typ) split the offset sigma by device group:

| mismatch on | offset sigma |
|---|---|
| input pair, 1 um by 20 um | 0.729 mV |
| load, 4 by 1 um by 40 um a side | 0.375 mV |
| every other device | 0.007 mV |
| all | 0.828 mV |

The width term of a 1 um wide pair adds about 0.19 mV to the threshold term of 0.70 mV, so wider units help
twice. The load is referred to the input at nearly one to one, so the pair alone can't reach 0.5 mV unless it
grows about eight times.

## Fix

The pair area was raised four times and the load area 2.25 times. In the same scratch bench the offset sigma is
then 0.434 mV at typ (200 samples), 0.457 mV at slow and 0.502 mV at fast (100 samples each).

The load's gate current on da grew with its area and put the offset row near -0.9 mV at the low end of the
band at fast, so xgi was scaled up. You can't centre both offset benches at fast with xgi, because the timer
bench runs the pair at about twice the bias current of the block's own bench. The width of 0.53 um lies in the
window where both are met.

| xgi width | amplifier_offset, fast, band of vctrl | block bench offset, fast, schematic |
|---|---|---|
| 0.50 um | -0.389 to +0.007 mV | +0.264 mV |
| 0.53 um | -0.355 to +0.046 mV | +0.338 mV |
| 0.60 um | -0.258 to +0.143 mV | +0.509 mV |

With four parallel 1 um units a side in the schematic, the operating point of the amplifier_offset bench at
ss and 0 C failed and fell back to a half-started reference, so the schematic keeps one 4 um device a side.

## Results

All figures below are from `signoff sim` runs on the schematic (and the block's own `signoff run`), not from a
sign-off run of the timer. Run folders are under /work/runs/amp.

| corner | mirror_error_pct sigma | offset_mv sigma | freq_error_pct sigma | mean +- 3 sigma | mismatch_budget |
|---|---|---|---|---|---|
| typ | 0.760 | 0.469 | 0.954 | -3.18 to +2.54 | met |
| slow | 0.881 | 0.655 | 1.229 | -3.73 to +3.64 | met |
| fast | 0.608 | 0.465 | 0.779 | -2.49 to +2.19 | met |

Mismatch run a3_mismatch, 50 samples a corner.

| row | typ | slow | fast | run |
|---|---|---|---|---|
| amplifier_offset (worst over the band) | -0.126 mV | -0.081 mV | -0.355 mV | a3_checks |
| hold_droop | 0.088% | 0.044% | 0.142% | a3_checks |
| block offset, extracted | -0.089 mV | -0.043 mV | +0.289 mV | signoff2 |

Before the change hold_droop was 0.073%, 0.039% and 0.105% (run base_checks). The converter's transfer row is
-0.38% at typ (run a3_converter), but its bench has no amplifier on vsample, so it doesn't see the larger gate.
`signoff run signoff/amplifier.toml` ends SIGNOFF PASS with zero DRC errors and an LVS match (run signoff2).

## Slow corner samples with the transient fallback

The offset sigma at slow (0.655 mV) is higher than at typ and fast because of the bench, not the circuit. In 14
of the 50 slow samples the operating points fell back on the bench's 300 us transient. Those samples average
-0.80 mV of offset, and the other 36 average +0.21 mV with a sigma of 0.435 mV. The larger load gates slow the
da node, so 300 us no longer settles it. Copies of samples 43 and 35 with a 1.5 ms fallback gave -0.70 mV
and -0.86 mV instead of -1.68 mV and -1.78 mV (scratch folder ot).

## Costs

| item | before | after |
|---|---|---|
| block bounding box | 73.2 um by 126.0 um, 9,220 um2 | 92.2 um by 142.5 um, 13,134 um2 |
| gate area of pair and load, dummies excluded | 360 um2 | 880 um2 |
| gate capacitance on vsample, typ, block alone | 51 fF | 156 fF |
| excess phase of the transconductance at 3 kHz, typ, block alone | 12.6 degrees | 20.5 degrees |

The gate capacitance and phase come from scratch AC runs of the block with 8 nA into its bias units. C_H2 with
the gate is now about 0.48 pF, over a third of C_H1 (0.40 pF), and the hold pole moves from about 0.24 to
0.28. The lower mirror pole on da and the hold pole are not yet covered by a loop margin figure.

## Start-up bench at fast

The gate of xin2 on vref is four times larger, so steps of the tail node during acquisition couple about three
times more charge into vref than in the start-up note on amplifier steps. The startup bench was run at fast
only (run a3_startup). ngspice stopped on 'timestep too small' at 348.7 us of the 400 us record, at node
en_ramp, so the row gives no value there. The same deck with the former amplifier in its cells runs to 400 us
(scratch folder su_old). The figure script run by hand on the record up to the stop gives a start-up time of
43.6 us in the enable case, against 23.2 us with the former amplifier, with ir dipping further after the
reference has settled (26.9 nA against 27.1 nA at 50 us, final 27.6 nA). The stop was not traced, and typ and
slow were not run. Those corners had the larger dips before the change.

## Reverted

The larger pair and load were taken out again, and the amplifier is back to its 1 um by 20 um pair and its
four 1 um by 40 um load devices a side. A sign-off run of the timer configuration with the larger amplifier
(build/signoff/timer, started Dec 25 03:29, stopped at 03:58 once the lock runs had ended) gave at slow a lock
time of 1001.4 us against the 1000 us row and vctrl 19.6 mV above da against the 15 mV band, where the former
amplifier had locked in about 810 us with vctrl 6 mV above da. The lower pole of the larger load on da slows
the loop at ss and 0 C, and its larger gate current moves the lock level. The start-up bench at fast also lost
its value, as above. The locked rows come before the stretch row, so the mismatch budget line stays missed
(mismatch_budget in the pending list) until the pair alone is made larger with the loop margin row in place
to show the cost. This is the first recorded attempt at that line.
