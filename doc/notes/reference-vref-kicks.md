# Amplifier steps coupled into vref

## What was seen

In the startup bench the R-branch current ir, already within 5% of its final value, dipped for about a
microsecond at times set by the loop and not by the reference. At the slow corner the dips reached 78% at
77 us and 86% at 152 us in the enable case, and 91% at 90 us in the supply ramp case. At the typical corner one
reached 71% at 49 us. Because startup_time counts until ir stays within 5% for good, the last dip set the
figure, 148 us at slow.

## Cause

A copy of the enable case at typical that saved the amplifier nodes showed the mechanism. On a p2 edge vsample
stepped from 10 mV to 125 mV, across vref at 77 mV. The tail of the amplifier's PMOS input pair rose by 59 mV
and the gate capacitance of xin2, whose gate is vref, lifted vref by 10 mV within 0.3 us. ir fell to 71%
because xm2 lost that much of its gate-source voltage, and it recovered as vref relaxed through R. Without a
capacitor of its own, vref carries only about 0.3 pF (the input device's gate and the wiring of R), so the
coupling ratio was about one sixth.

Such steps come only during acquisition, while vsample still moves by tens of mV per sample. At lock vsample
stays close to vref and the tail does not move.

## Fix

xcr, a 36 um by 36 um cap_cmim (about 2 pF) from vref to vss, cuts the coupling by about seven times. The
remaining dips after 100 us are 3% to 4% at slow and typical and under 2% at fast. A cap_cmim adds no leakage
to vref, so neither the iconv ratio nor the value of vref moves.

The capacitor holds vref up when the start-up injector releases, because vref is about twice its final value
while the injector runs. ir then falls to about 40% for some 20 us at slow before the loop recovers, which the
start-up time can afford (see the start-up note on the slow corner). A larger capacitor would lower the dips
further but lengthen that recovery. Slowing the tail steps inside the amplifier would act on the cause
itself. That was not tried, because the amplifier is outside this block.

## Side effect on the mismatch bench

With xcr in place, 5 of the 50 samples of the mismatch bench at typical (6, 20, 27, 46 and 48) gave no
figure. In those samples the operating point failed with plain iteration, gmin stepping and source stepping,
and ngspice fell back to its transient operating point of 10 us. The reference does not start within 10 us,
so the bench read a mirror error near -55% and found no offset crossing. Those samples are not a circuit state.

The capacitor itself does not cause this. Its mismatch model draws one random number, which shifts the draws
of every later device, so each sample number is a different circuit once xcr exists. A cap_cmim with both pins
on vss added to the previous reference also made samples 6 and 20 fail. With the transient operating point
lengthened to 200 us (`optran 1 1 1 1u 200u 0` in a copy of the bench), samples 6 and 20 settle on ordinary
values (mirror error -0.45% and -0.66%).

The figures in this note come from ngspice runs of copies of the startup bench made while designing (run
folders p0_slow, pa5_typ, p6_slow, p6_typ and p6_fast) and from scratch signoff sim runs of the startup bench
on the schematic (base_slow before, st2_slow after). The mismatch figures come from scratch signoff sim runs
(mm_typ) and from copies of its sample decks (mmv_B, mmt_basedummy, mmo).
