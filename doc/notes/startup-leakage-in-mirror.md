# Start-up branch leaking into the mirror

The iconv to R-branch mirror ratio was 0.4% high at 27 C and 0.7% high at 70 C at the fast corner, against
a bound of 0.5%. Removing the start-up injector brought it to within 0.2%.

Cause: the injector pulled current from vpg. Once off, its leakage still flowed through the R-branch PMOS
diode without flowing through R, so every copy carried it too. A long-channel injector made this worse
because long sg13_lv_nmos devices leak more than minimum-length ones.

Fix: the injector is a PMOS that feeds vn, where its leakage only shifts the magnitude of the reference
current and not the ratio. The pull-up that cuts vpg while en is low was lengthened for the same reason.
The ratio now stays within 0.2% at every corner.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
