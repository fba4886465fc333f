# ready high during a supply ramp

In the startup bench with en tied to a supply that ramps from 0 V to 1.2 V in 10 us, ready followed vdd up
to 0.36 V, fell, and rose again once the reference was biased. The start-up script gave no value.

Cause: the detector compared a PMOS copy against an NMOS copy with the PMOS copy winning once biased.
During the ramp the capacitance on vpg keeps it behind vdd, so every PMOS copy conducts before the
reference is biased.

Fix: the detector now needs the NMOS side to conduct, with a quarter-unit NMOS sink against an eighth-unit
PMOS source, and ready is delayed by about 15 us through a starved charge of 37 fF. Below half of the final
supply no cell of the wake logic can hold a level, so the start-up script applies its ready rule from the
instant vdd passes half of its final value.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
