# Locked frequency 10% high at the fast corner

At the fast corner (ff, 1.32 V, 70 C, bcs passives) the lock bench settled at 180.7 kHz, against 1/(RC) of
163.6 kHz from the copies of R and C, which is 10.4% high. The loop settled 143 us after enable, earlier
than at the typical corner.

Cause: not found yet. The waveforms saved by the bench (en, clk, p1, p2) do not show vctrl or vsample. One
case that fits the fast settling is a ring floor above the locked frequency, from leakage of the control
device and the floor current at 70 C, which the amplifier can't pull down. This has not been checked.

Fix: none yet. The next step is to save vctrl, vsample and vref at the fast corner and to run the ring
alone with vctrl at 0 V.

The figures in this note come from the lock bench at the fast corner, run by ngspice on the schematic
outside the sign-off run with the same deck.
