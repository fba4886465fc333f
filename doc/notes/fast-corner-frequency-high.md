# Locked frequency 10% high at the fast corner

At the fast corner (ff, 1.32 V, 70 C, bcs passives) the first cut locked at 180.7 kHz, against 1/(RC) of
163.6 kHz from the copies of R and C, which is 10.4% high.

Cause: vctrl settled at 48 mV, where the amplifier's output NMOS is in triode and the amplifier balances
with vsample 9.5 mV under vref. The floor sink of the ring, drawn as a 0.3 um device, carried 23% of iconv
at fast, which left only a few nA for the control device and pushed vctrl that low. The runs that found it
saved vctrl and vsample in the lock bench and swept the amplifier offset against vctrl.

Fix: the floor is now three PMOS units in series on the reference bias (a twelfth of the R-branch current),
the control current is bounded by reference units, and the control device is a stack of eight long NMOS, so
that vctrl locks within 15 mV of the load diode voltage of the amplifier at every corner. The rows
ring_floor, amplifier_offset and vctrl_band hold these lines.
