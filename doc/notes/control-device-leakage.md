# Ring control device leaking at vctrl of 0 V

With a 2 um by 2 um control device the ring already ran at 0.4 nA of control current with vctrl at 0 V at
the typical corner, and the lock settled at vctrl of 55 mV. At that level the output device of the
amplifier sits below 4 UT of drain voltage, which gave about 5 mV of systematic offset and a locked
frequency 8% high.

Cause: long sg13_lv_nmos devices have a low threshold (about 10 nA per square at 0.1 V at 27 C), so they
conduct at zero gate voltage. At the fast corner and 70 C the leakage alone would reach several nA and
lift the floor above half of the locked frequency.

Fix: the control device and its preset replica are minimum-length devices, whose halo implant gives a
higher threshold (1.3 pA at zero gate voltage for 0.15 um by 0.13 um at 27 C). vctrl now settles near
0.17 V at the typical corner and the offset fell to about 0.3 mV.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
