# Loop model and its parameter extraction

The loop model (model/loop_model.sv) advances the loop once per ring period. The model bench extracts its
parameters at each corner from three short decks in model/parameters/, and the agreement bench adds a lock run
of the analog core on transistors. Four failures were met while the benches were brought up.

## Parameters ignored in Icarus

The first run at typical locked at 35 kHz with vctrl at 78.7 mV, the value of vref. The parameter loader used a
`case` statement on the parameter name, and Icarus 13 evaluates a `case` on strings with a width mismatch
(`%cmp/u operand width mismatch` at run time), so no parameter of the file was taken. The loader now compares
the names in an if-else chain, and the bench fails on any line of the model's log that holds an error.

## Negative pole at fast

The first extraction fitted x(k) = c1 x(k-1) + c2 x(k-2) + c0 to the held vsample after the current step. At
fast it returned a hold pole of -0.83, because the samples late in the step response move by a few uV, the
size of the ripple on the settled level, and the fit of the recursion is ill-conditioned there. A fit of two
exponentials on a grid confined the poles to [0, 1) but could not tell the smaller pole from noise (0.02 to
0.34 between corners and start cycles). The converter deck now prints the end of node s as well as the held
vsample for every cycle. The pole of node s is fitted to the end of node s alone, and the hold pole to
held(k) - end(k) against held(k-1) - end(k), which is the charge sharing of the hold itself. The fits give
0.57 and 0.24 at every corner, and the hold pole matches C_H2 with the amplifier gate over C_H1 plus C_H2.

## Open-loop gain at two cycles a period

The phase margin search starts at two ring cycles per period of the test sine. A sine of phase zero is zero at
every sample there, so the ratio of increments to drive was noise over noise, and a circuit with a larger hold
pole returned a gain of 22.8 and no unity crossing. The drive now starts an eighth of a turn in.

## Slew measure at slow

The amplifier deck measures the slew of vctrl from 0.05 V to 0.15 V. At slow the tail current is 3.8 nA and the
slew about 475 V/s, so vctrl had not reached 0.15 V by the end of the 300 us record and the measure failed.
The record is now 600 us.

The figures in this note come from `signoff sim signoff/timer.toml model` runs at the three corners made while
the benches were written.
