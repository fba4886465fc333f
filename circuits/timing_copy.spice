* Copies of the timing resistor and capacitor

* Benches measure R and C on these copies, whose devices equal those of timing_resistor in the reference and
* timing_capacitor in the converter, so that the measurement holds once those blocks are extracted. The copies
* stand for the kit's own R and C, so they take no mismatch draw.
.subckt timing_resistor_copy top bottom bulk
xr1 top r1 bulk rhigh w=0.5u l=193u mm_ok=0
xr2 r1 r2 bulk rhigh w=0.5u l=193u mm_ok=0
xr3 r2 r3 bulk rhigh w=0.5u l=193u mm_ok=0
xr4 r3 r4 bulk rhigh w=0.5u l=193u mm_ok=0
xr5 r4 r5 bulk rhigh w=0.5u l=193u mm_ok=0
xr6 r5 r6 bulk rhigh w=0.5u l=193u mm_ok=0
xr7 r6 r7 bulk rhigh w=0.5u l=193u mm_ok=0
xr8 r7 bottom bulk rhigh w=0.5u l=193u mm_ok=0
.ends timing_resistor_copy

.subckt timing_capacitor_copy top bottom
xc top bottom cap_cmim w=36.45u l=36.45u mm_ok=0
.ends timing_capacitor_copy
