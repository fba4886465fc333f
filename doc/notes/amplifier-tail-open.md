# Amplifier tail left open

The first lock run at the typical corner sat at the ring floor frequency of 45 kHz with vctrl at 0 V,
although vsample was 80 mV above vref.

Cause: the input pair sources were wired to an internal node named `tail`, while the port that the
reference feeds is `itail`. The tail current had nowhere to go, so the amplifier drew nothing.

Fix: the pair sources, the preset steering device and the port now share the net `itail`. The next run
locked near 100 kHz.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
