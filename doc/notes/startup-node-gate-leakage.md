# Start-up node held down by gate leakage

At the fast corner the start-up node k settled at 1.17 V with vdd at 1.32 V, which left the injector
partly on and 3.7 nA in the start-up branch, against a limit of 1 nA.

Cause: the capacitor that holds k low through a supply ramp was a 2 um by 2 um NMOS gate, whose gate
tunnelling current at 70 C was comparable to the detector current that lifts k.

Fix: that capacitor is a small cap_cmim, which has no such leakage. The residual current is now below
0.4 nA at every corner.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
