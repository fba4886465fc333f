# Start-up fault that the startup bench could not catch

The first planted fault tied the gate of the start-up injector to vdd, so that the reference would stay in its
zero-current state. The fault run reported no failing item of startup_time.

Cause: without the injector the reference still leaves its zero state through leakage, in 41 us at the
typical corner and in 311 us at the slow corner. The 160 us record of the startup bench gives no value at
the slow corner, and a missing value is not a failure of the row. A 400 us record measured 311 us, but it
made the fast corner of the unpatched circuit stop on 'timestep too small'. A second attempt, the start-up
detector gate on vdd, stopped the solver at every corner.

Fix: none yet. The fault stays planted as a listed miss in the pending list. A second planted fault, the gate
of the iconv cascode on vss, is caught by the mirror bench at five of its nine corner and supply points
through a measured ratio error of up to 1.1%. The start-up fault waits for a startup bench that runs long
enough without the solver stopping.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
