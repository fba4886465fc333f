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

**Open point.** p1 and p2 still carry 13 fF and 10 fF of wiring, and the phases reach vdd/2 some 1.6 to
1.8 us after their ck edge at typical, against 0.64 to 0.86 us on the schematic. The same deck on the
extracted netlist without its wiring capacitors gives the schematic's timing, and without the extracted
junction areas it does not, so the wiring is the cause. The edges rows are met, but the timer's phases_delay row holds the delay
to a quarter of the ring's top period and has not been run on this layout.
