# Phase generator layout

Failures met while drawing layout/phases.tcl, with their fixes.

**M1.b notch beside the PMOS contacts.** The first PMOS risers stacked via1 to via3 with every pad 0.5 um
tall, to meet the metal2 and metal3 minimum area. On metal1 that pad stood taller than the drain stub and
the contact, and left 0.07 um notches beside the contact (64 errors). The metal1 pad is now 0.3 um tall,
and only the metal2 and metal3 pads are 0.5 um tall.

**M1.b at the joined source and drain.** Series devices were joined contact to contact by a metal1 wire
0.26 um wide. Its ends came 0.16 um from the gate contact pads of the minimum PMOS stacks and left corner
spaces at the NMOS bias pair. The join is now 0.2 um wide, which stays inside the contact metal.

**Missed phases at fast.** With the cb and clk tracks at the bottom of the channel and sd in the middle,
the gate and drain risers of xcbp ran side by side for several um. The extracted netlist gave sd 1.4 fF to
cb, and the falling cb pulled the weak sd back across its threshold: clk glitched, and the edges bench
counted 2 missed periods at fast. Each stage now has its input and output tracks at opposite edges of the
channel, and no clk glitch is left.

**Slow rise of p2.** With the p2 track next to rb, p2 had 2.9 fF to rb. Each p2 rise lifted rb, the gate of
every starved PMOS unit, and cut the pull-up current: p2 reached vdd/2 3.1 us after the ck edge at typical,
against 0.86 us on the schematic. rb now takes the top track beside the static en.

**Open point: slow phase rise after extraction.** The phases rise through one and a half starved PMOS units
into p1 and p2, which carry 10 fF to 13 fF of wiring in the drawn block, so the rise that sets the delay
from ck is two to three times slower than on the schematic. The same deck on the extracted netlist without
its wiring capacitors gives the schematic's timing, and without the extracted junction areas it does not,
so the wiring is the cause.

| Corner | Edges bench delay, schematic (ns) | Edges bench delay, drawn (ns) | Quarter of the ring's top period (ns) |
|---|---|---|---|
| typ | 959 | 2414 | 1216 |
| slow | 845 | 2490 | |
| fast | 909 | 1903 | 766 |

The edges bench drives ck with 1 us ramps at 100 kHz and 4 nA into iphase, so its delay is read against the
top period only as an estimate. The timer's phases_range bench with the drawn netlist of the earlier layout
(twelve sharpener units) gave a delay of 0.32 of the top period at typical and 0.23 at fast, against the
limit of 0.25, with the gap and missed rows met. The drawn phase generator therefore misses the
phases_delay row at typical. The edges rows of the block's own configuration (missed and gap) pass on the
drawn netlist at every corner. A shorter p1 and p2, or more pull-up units at the same bias, is the next step.

The delays of the schematic come from the edges bench of the block configuration run with --schematic. The
drawn delays come from the block's sign-off run of this revision. The top periods come from the phases_range
bench of the timer configuration on the schematic (typ and fast). The phases_range figures of the drawn
netlist come from ngspice runs of a copy of that bench with the extracted netlist in place of the
schematic, made while designing.
