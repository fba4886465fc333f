# Solver stops at fast edges with the OSDI transistor model

## What was seen

The lock bench at fast stopped on 'timestep too small' with the step cut down to 6.25e-21 s. A copy of the
bench that saved every node from 185 us showed the stop at 243.316 us, in the middle of the snap of the phase
generator's sharpener. Node sd fell by 12, 20, 30, 40, 50, 80 and 210 mV in successive 5 ns steps, and cb began
to rise, while every step stayed at the 5 ns ceiling. The next step failed to converge and every retry failed
with it, down to the smallest step. The same copy with `itl4=100` stopped at exactly the same time, so more
Newton iterations do not help, and the stop time repeats exactly for one circuit, so it is not noise.

## Cause

The kit's transistors are PSP 103 loaded as OSDI models. The OSDI load routine of ngspice 45 evaluates every
device at the previous Newton iterate (CKTrhsOld) in every mode. It ignores the predictor mode that ngspice
sets after a rejected step, in which the built-in device models restart from voltages extrapolated from the
last accepted points. After a failed Newton solve ngspice cuts the step by 8 and retries, but CKTrhsOld still
holds the last iterate of the failed solve. The retry therefore starts from that iterate, which after a
diverging solve across a snap is far from any solution, and the PSP code has no voltage limiting ($limit) to
pull it back. Every retry fails the same way until the step reaches its floor.

A stop can therefore happen only where the first attempt at a step fails. That is a step that crosses the
onset of a fast edge. The truncation error estimate does not shrink the step ahead of the edge, because the
edge starts within one step from a slow ramp.

## What was done

A step ceiling lowers the chance that the first attempt across an edge fails, and a charge tolerance small
enough for femtofarad nodes (chgtol of 0.1 fC against the default 10 fC) lets the truncation error shrink the
step inside an edge once it has begun. Copies of the lock bench at fast, run to 800 us:

| Setting | Result | CPU time |
|---|---|---|
| 5 ns ceiling | stop at 243.3 us | |
| 5 ns ceiling, itl4 = 100 | stop at 243.3 us | |
| 20 ns ceiling, chgtol 0.1 fC | stop at 123.8 us | |
| 10 ns ceiling, chgtol 0.1 fC | stop at 237.7 us | |
| 2 ns ceiling | no stop | 1168 s |
| 5 ns ceiling, chgtol 0.1 fC | no stop | 685 s |

The lock, supply and current benches now run with a 5 ns ceiling and chgtol of 0.1 fC. With the circuits of
that time the whole lock run of 1.5 ms then ended without a stop at typical (1019 s), slow (893 s) and fast
(1148 s). After the ring and the phase generator were changed, fast ran to its end again (1175 s) but typical
stopped at 981 us, and the supply bench stopped at 237 us. The setting lowers the rate of stops but does not
remove them, so every long run still has to be read for a stop.

The window of the current bench, with the wake logic on transistors, stops at the first edges of clk, where
the flip-flops of the logic regenerate within one step. A copy of that window with a 1 ns ceiling ran two
cycles without a stop but took 976 s of CPU time for 25 us, so ten cycles would take about an hour.

The figures in this note come from ngspice runs of copies of the lock and current benches made while
designing, and from the ngspice 45 source of the OSDI load and transient routines.

## Stress runs of the phase generator

To see the rate of stops without a 1.5 ms lock run, the phases_range deck was copied with the ring at a fixed
vctrl (0.25 V, or vdd for the top) and run for 1 ms with the lock bench's settings (5 ns ceiling, chgtol of
0.1 fC). Four of five such runs stopped, at 101 us to 394 us, and only slow at 0.25 V ran through. With
`set ngdebug` every retry after the first failure reports a NaN node voltage, so once the failed iterate
holds a NaN no smaller step can recover.

Every stop that was read (typical at 0.25 V, three circuit variants) sat at the same event: ck rising, sc
falling from vdd, and the edge detector node e rising from a few mV below vss, with the stack node fe of the
snap path crossing vss. At slow in the lock bench the stop sat at the mirror event on f. These changes, each
run at typical with vctrl 0.25 V and most of them also at the top and at slow, all still stopped:

| Change | First stop |
|---|---|
| none | 110.6 us |
| 5 fF on e and f | 153 us |
| 10 fF on sc | 262 us |
| 2 um long snap devices, 1 um long detector feet | 384 us |
| both of the above | 57 us |
| 100 GOhm from each stack node to its rail | 247 us |
| stack order of the snap paths swapped | 683 us (top: 64 us, slow top: 96 us) |
| 2 ns ceiling | 79 us |
| gear, gear with reltol 1e-4, KLU, reltol 1e-4, xmu 0.5 | 49 us to 550 us |
| itl4 of 3 or 5 | 110.6 us, the same instant |
| gmin 1e-10 | the same instants as without |
| rshunt 1e12, 1e11 | 578 us, 97 us |
| ideal 5 MOhm in place of the rhigh resistor | 86 us |
| the phase generator of the first redraw | 59 us |
| gate current of the kit's PSP model off (swigate 0 for both types), diagnostic copy of the models only | no stop in 1 ms, typical at 0.25 V and slow at the top |
| gate current off for NMOS only, or for PMOS only | 189 us and 195 us, or 95 us at slow |

The last two rows locate the NaN. With the gate current of both transistor types switched off in a scratch
copy of the model parameters, both runs went through 1 ms, and the retries after a failed step recovered as
they should. The gate-channel current of PSP 103 divides by a slope that goes to zero where its quadratic in
the oxide field is clamped (GC3 is negative in the kit), which a diverged iterate with volts across an oxide
can reach, so the NaN most likely comes from there. The product keeps the kit's models unchanged, because gate
current sets the amplifier offset and the hold droop at 70 C, so this is a diagnosis and not a fix.

No setting and no change of the phase generator that was tried removes the stops. They are left as a
limitation of ngspice 45 with the kit's PSP model. Each long run of the timer is read for a stop, and a row
that has no value from it stays pending with the time of the stop.

The stress figures come from ngspice runs of copies of the phases_range deck made while designing (stress
folder of the scratch runs), not from a sign-off run.

## Long runs in segments

Because a stop needs a failed first attempt at one particular step, a run that reaches the same instant
with another history of steps passes it. The long benches (lock, supply, agreement, startup, phases_range
and the lock part of the current bench) therefore run in segments of 100 us. Each segment writes its node
voltages at its end (wrnodev), and the next starts from them as .ic values, so that the operating point
fills in the inner nodes of the transistor models with every outer node held. A segment that stops runs
again from the same state with the next step ceiling of a list (10, 5, 4 and 3 ns for the lock).

Two tries were needed to make the restart faithful. Started with uic, the inner nodes of the OSDI models
started at 0 V, which pulled vctrl by 1 mV and made clk ring at several MHz for 6 us. Started from the
operating point with the .ic values held, the ring's edges in a run of two 100 us segments fell within
10 ns of those of one 200 us run. The co-simulated logic has no node voltages, so each later segment
compiles the Icarus model with the number of clk rising edges that the logic took since its release, and
the model replays them 1 ps apart before it takes clk over. The bridge starts the logic's outputs low at
the operating point, and a first try that carried a high preset into a segment pulled preset low for
127 ns, so the first segment runs to 200 us, past the release of preset at every corner, and a later
segment that would start with wake or preset high fails.

With the segments the lock bench ran to 1.5 ms at every corner and met its rows, with 5, 1 and 0
segments run again at typical, slow and fast (signoff sim of the lock bench). The 10 ns ceiling tried
first gave a locked frequency within 0.004% and a gap within 0.2 ns of the 5 ns ceiling at typical, in
10.7 instead of 17 minutes of CPU.

The window of the current bench, with the routed logic on transistors, still stops 11.85 us after the
locked state, at the same instant with 5, 4 and 6 ns ceilings, so that stop does not depend on the step
history and is not of this kind.
