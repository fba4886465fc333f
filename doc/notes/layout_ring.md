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
MIM, so the ring ran at less than half of its schematic frequency. The stages now have a closer NMOS row,
gates joined in metal1 and nodes on three short metal2 lanes, which brings the wiring to 3 to 5 fF a node.
The extracted floor is still about half of the schematic one, so the bench runs 480 us to see four periods.
