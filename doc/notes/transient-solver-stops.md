# Transient solver stopping with 'timestep too small'

The lock bench stopped again and again with 'Timestep too small', at times between 10 us and 800 us,
under both trapezoidal and Gear integration. Each of the causes below was found by cutting the circuit
down until the stop disappeared.

| Case | Cause | Fix |
|---|---|---|
| phases alone | A cap_cmim as the feedback capacitor of the regenerative stage. Its 55 mOhm series resistor made trapezoidal integration ring on node a | no MIM on that node |
| phases alone | Nanosecond edges of b and c into the starved NOR latch, whose stacked internal nodes are at high impedance | the latch takes a and its starved inverse, both ramps |
| lock with logic | The preset output of the co-simulated logic switches in 0.5 ns and coupled through the steering devices into the tail and replica nodes | two long-channel inverters stretch preset inside the amplifier |
| lock with logic | The capacitive kick of the regenerative stage. The stop came at the snap of node a, with the internal gate nodes of the devices changing fastest | the kick was replaced by a starved keeper that gives the input hysteresis |

Gear integration, smaller maximum steps and a tighter charge tolerance moved the stop but did not remove
it, except a charge tolerance of 1e-16 C, which ran five times slower than the CPU budget of the bench
allows. A relative tolerance of 1e-3 with a voltage tolerance of 10 uV let the typical corner run to its end.

With a 50 ns step ceiling the slow and fast corners of the lock bench still stopped. At slow the Icarus
co-simulation shim reported a time reversal after the solver backed up over a logic event near 104 us, and
at fast the solver stopped during the start-up kick near 8 us. Gear integration and a relative tolerance of
2e-3 stopped at both corners as well. A 20 ns step ceiling ran the fast corner to its end and is now the
setting of the lock bench, but the slow corner still stops at 956 us. This stays open.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.

## Stops with the redrawn phase generator

With the redrawn phase generator, pure trapezoidal integration rang from step to step on the nodes that its
minimum gates hold at a rail (p1 alternated by 0.2 mV, the supply current by 4 uA). The sign-off options now
set xmu = 0.4, which damps that ringing. The lock run still stopped at the snap of the regenerative stage,
at 84 us at fast and at 1.3 ms at typical. The same deck with the co-simulated logic replaced by a preset
source ran past the stop, so the event bridge takes part in it. A band of 40% to 60% of the supply in the
analog-to-digital bridge and a 5 ns step ceiling let the typical and slow corners run to 1.5 ms, at about
19 minutes a corner. At fast the run still stops at 813 us, with the loop locked. With xmu = 0.4 the ring
bench at fast, the startup bench at typical and slow and the phases_range bench at slow stop too, while
they ran to their end before. These stay pending.

The figures in this section come from ngspice runs of copies of the sign-off decks and from the sign-off run
of this revision.

## Stop in the ring bench at fast

The floor run of the ring bench stopped on 'timestep too small' at 329.362 us at fast, with a 10 ns step
ceiling and again at exactly the same time with a 5 ns ceiling. A copy of the bench that saved every node from
300 us showed the stop at the snap of the phase generator. Node sd of its regenerative stage fell by 0.25 V in
the last five 5 ns steps, and cb began to rise (from 17 mV to 54 mV in the last step), while ck fell slowly
through 0.79 V at about 0.6 V/us. The ring nodes and the converter nodes moved by a few mV in the same time.

The ring bench measures only the ring, and the ring sees the phase generator only as the gates of its
sharpening stage. The bench therefore now carries an inverter of the same input devices on ck and a unit diode
on iphase in place of the phase generator and the converter. It ran to its end at every corner, in about
3 minutes of CPU time a corner, with 5 ns ceilings on both runs. The stop at the snap of the regenerative
stage stays with the phase generator, where the lock bench meets it too.

The figures in this section come from ngspice runs of copies of the ring bench at fast (run folders
ring/stop and ring/b1) and from `signoff sim` runs of the ring bench at each corner.
