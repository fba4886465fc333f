# Amplifier layout notes

## Metal1 space at the preset copy

The first drawing failed M1.b (0.18 um) between the strap that joins the source of xpsw to the drain of xps
and the gate pad of xpsw, which the generator puts 0.14 um below it when the gate contact is at the bottom.
The strap now starts at the lower edge of the source contact instead of 0.15 um below its centre.

## Dummies

The dummies at the ends of the load column and of the pair and tail columns have every terminal on the rail
of their own well (vss for the NMOS, vdd for the PMOS). signoff's LVS drops them as shorted devices, and the
extracted netlist keeps them on the rails, where they carry no current.

## Offset row at the fast corner

With the block alone, pbias from one unit at 16 nA and nothing on vctrl, the offset row misses at the fast
corner on the schematic as well as on the layout (-1.09 mV against the bound of 0.4 mV). The gate current of
the eight load units, about 315 pA at 70 C, is drawn from da, and no device on vctrl draws its counterpart. In
the core the ring's control device takes part of that current from vctrl, and a reference unit carries about
7 nA at the fast corner instead of 16 nA, so the pair runs at less than half of this bias current.

## Larger pair, taken out

A drawing with an 80 um2 pair (four 1 um units a side in the order A B B A B A A B between dummies) and a
360 um2 load passed DRC and LVS, but the larger amplifier was taken out for its effect on the loop (the note on
the amplifier's random offset), and the layout script is back to the drawing above.
