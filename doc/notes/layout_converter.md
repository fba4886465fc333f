# Converter layout failures

Each entry gives what failed in `signoff run signoff/converter.toml` or its run-up, why, and what fixed it.

**TM1.a at the vsample strap.** With vsample on the lowest metal2 track (1.3 um), its TopMetal1 strap reached
0.32 um below the top plate of C_H2, whose TopMetal1 starts 0.2 um inside the MIM, and the step left a narrow
piece. vsample now climbs to the 1.9 um track beyond the end of the h1 track and takes its stack there, so the
strap lies within the height of the plate.

**TM1.a at the s strap.** The strap from the s stack up to C_H ran 0.12 um past the right edge of the plate's
TopMetal1. The stack and the strap now end at that edge.

**Extracted capacitance of the timing capacitor.** Magic adds about 9 fF to c beside the cap_cmim device: a
lone 2 pF cap_cmim extracts with 5.2 fF from its top plate to the substrate and 3.6 fF between its plates. That
is 0.46% of C, and it moves the extracted transfer figure 0.15% to 0.45% below the schematic one. The first
cut's layout had the same term. The top plate is on c because the bottom plate carries 14 fF to the substrate.

**Coupling into the hold nodes.** vsample has the lowest track, next to h1 only, and the gate tracks of p1 and
p2 run above the device row. The extracted netlist gives 2.6 aF from p2 and 34 aF from s to vsample, 2.4 fF
from h1 to vsample and 3.5 fF from s to h1. The s to h1 term raises h1 and vsample by 0.38 mV at typical
while s ramps during p2, which is +0.47% of the transfer figure. It is a ratio of capacitors and of phase
times, so it holds over the corners, but it sets the extracted figure as much as the c term does: with that
one capacitor taken out of the extracted netlist, a scratch run at typical reads -1.03% instead of -0.56%.
Keep C_H1 and its strap where they are when you redraw nearby.
