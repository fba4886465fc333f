# Start-up fault that the startup bench could not catch

The planted fault ties the gate of the start-up injector xsu to vdd, so that the reference has to leave its
zero-current state by leakage. An early run of the fault reported no failing item of startup_time.

## Cause

Without the injector the reference still leaves its zero state through leakage, in 41 us at the typical
corner and in 311 us at the slow corner with the first cut. The startup bench then recorded 160 us, so the slow
corner gave no value, and a missing value is not a failure of the row. A 400 us record measured 311 us but
made the fast corner of the unpatched circuit stop on 'timestep too small'. A second attempt, the start-up
detector gate on vdd, stopped the solver at every corner.

## Present state

The bench now records 400 us with a 10 ns step ceiling. With the injector drawn from vpg and the 2 pF
capacitor on vref, the patched reference starts more slowly than the first cut did:

| corner | enable case | supply ramp case |
|---|---|---|
| typ | 160.7 us | 121.4 us |
| slow | does not start within 400 us | does not settle within 400 us |

At typical startup_time is 160.7 us against 100 us, so the fault is caught there. At slow the start-up
script gives no value. The unpatched circuit settles in about 30 us at typical.

The figures come from ngspice runs of the startup bench on patched copies of the circuits (run folders
fault_typ and fault_slow, made with the detector at 0.3 um by 4 um), read by the start-up script. They are not
from a sign-off run.
