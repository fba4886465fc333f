# Ring layout failures

Each entry gives what failed in `signoff run signoff/ring.toml` or its run-up, why, and what fixed it.

**MIM.h on every node capacitor.** The cap_cmim generator draws its contact 0.2 um inside the plate, which
leaves 0.8 um on a 1.2 um capacitor, too small for one Vmim, so no TopVia1 reached the MIM. Passing
`cap_surround 0` makes the contact as large as the plate, and one Vmim fits with 0.39 um around it.

**M1.b notches at the folded control and floor chains.** The series joints sit 0.4 um outside the contacts
to clear the gate contacts, and the stubs to them were lower than the contacts, which left 0.13 um notches.
The stubs now cover the whole contact height (0.36 um on the 0.5 um NMOS units, 0.86 um on the 1 um PMOS units).

**LVS: an extra PMOS on vdd and unmatched w1, fs1 and fs2.** The n-well tie strip beside the long PMOS units
started at the vdd rail, above the bottom unit, so xlim4's source floated. The strip now runs down past it.

**M1.b beside the starving sources and at the t1 landing.** With the starving gates outside the rows, a
source strap running straight to its rail passes 0.08 um from the gate contact. The strap now leaves 0.4 um
to the right at the height of its contact. The t1 landing between xs1pb and xs1p1 covers both contacts, so
no narrow gap is left on either side.

**M1.d at the xs1pa source.** The metal3 jumper of t1 left a lone contact pad of 0.077 um2. Metal1 is
extended 0.6 um to the left of the pad.

**Floor measure out of the run window.** The first cut put the stages on a six-track channel with the
capacitors under the vss rail, and the extracted wiring added about 5.7 fF to each node, more than twice the
MIM, so the ring ran at less than half of its schematic frequency. A closer NMOS row, gates joined in metal1
and nodes on three short metal2 lanes brought the wiring to 3 to 5 fF a node, and the block bench runs 480 us
to see four floor periods of the extracted ring.

**Extracted ring at half the schematic frequency.** With the stages interleaved (1 13 2 12 and so on), every
node ran two columns on a metal2 lane beside two other nodes, and the MIM hung 4 um below on a metal6 strap
from a via stack of 1.64 um pads. The extracted node wiring was 3.1 fF to 4.9 fF (4.2 fF on average), and the
block bench ran at 0.52 of the schematic frequency at typical. The stages now sit in ring order from right to
left, so the channel between the rows holds only the two straps of each column and a node runs on one metal1
track to the next gate strap. Each MIM sits under the middle of its node's track, reached by small via pads
up to metal5 and one TopVia1. ck comes back on metal4 above the vdd rail. That brought the wiring to 2.5 fF
a node (7 fF on ck), and the extracted ring to 0.61 of the schematic frequency. The rest of the fix is in
the circuit, as described in Ring node wiring and the top bound.

**TM1.b between the ck capacitor and its neighbour.** The 2.5 um MIMs have TopMetal1 plates as wide as the
MIM, and the ck capacitor, placed 1.2 um left of the last output strap, left 1.56 um of TopMetal1 space to
the capacitor of n12. It now sits 1.4 um left of the strap.
