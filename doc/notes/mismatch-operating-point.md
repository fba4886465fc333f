# Mismatch bench samples without a value

## What was seen

After the start-up branch of the reference was changed to draw from the mirror gate, the mismatch bench gave
no value in 5 of 50 samples at typical (scratch run mm_typ2). In those samples Newton, gmin stepping and source
stepping all failed on the operating point, and ngspice fell back on its transient operating point. That
transient runs for 10 us by default, which is shorter than the start-up of the reference, so it returned a
half-started reference with a mirror ratio 56% low, and the DC sweep of the offset then found no crossing.

With a 300 us transient fallback of 100 ns steps, 2 of 50 samples at slow still failed (run mm3). The fallback
stopped on 'timestep too small', and where it got through, the first point of the DC sweep of vsample failed
in the same way, since ngspice solves that point from scratch.

## Fix

- The operating point falls back on a 300 us transient with 50 ns steps from power-up. At ss and 0 C the ratio
  after 300 us agrees with a 500 us run to 1e-7, and a 100 us run was still 0.3 points off.
- The offset is found by secant steps on the amplifier's output current, each an operating point of its own
  with the same fallback, instead of a DC sweep. The steps start 2 mV either side of vref and take three
  secant steps. The bench prints the output current left at the last step (residual_a), at most 4 pA, which
  is under 2 uV of input offset.

On sample 17 at typical the secant search gave -0.0771 mV against -0.0770 mV from the DC sweep once the
operating point had settled.

## Results

All 150 samples give a value (run mm4, `signoff sim` of the mismatch bench at typ, slow and fast, schematic).

| corner | mirror error, sigma | offset, sigma | frequency error, sigma | mean and 3 sigma |
|---|---|---|---|---|
| typ | 0.758% | 0.926 mV | 1.37% | -3.8% to +3.3% |
| slow | 0.877% | 0.928 mV | 1.55% | -5.17% to +4.14% |
| fast | 0.609% | 0.938 mV | 1.15% | -3.4% to +3.4% |

The mismatch row (8%) is met at every corner. The budget line of 4% is missed at slow and by a little at typical.

## Later change

With the larger amplifier load, 14 of 50 samples at slow fell back on the transient, and after 300 us the
load diode voltage da was still 1.3 mV from its final value, which shifted their offset by about 1 mV (sample
43: -1.68 mV, and -0.70 mV once settled). The fallback now runs for 1.5 ms with 200 ns steps. On sample 43 it
gives da within 0.2 uV of a 1.5 ms run with 50 ns steps, and it also gets through sample 7, where a 300 us
run with 100 ns steps had stopped. These figures come from ngspice runs of copies of the sample decks (m43,
s7).
