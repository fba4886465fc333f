# Amplifier layout notes

## Metal1 space at the preset copy

The first drawing failed M1.b (0.18 um) between the strap that joins the source of xpsw to the drain of xps
and the gate pad of xpsw, which the generator puts 0.14 um below it when the gate contact is at the bottom.
The strap now starts at the lower edge of the source contact instead of 0.15 um below its centre.

## Pair and load rows

Each side of the input pair is four 1 um by 20 um units, and the ten rows of the pair column hold a dummy, the
units of xin1 (A) and xin2 (B) in the order A B B A B A A B, and a dummy, so both sides share one centroid. The
schematic keeps one 4 um device a side, and signoff's LVS matches the four parallel units to it. The tail units
stay beside the first two pair rows between their own dummies. The upper tail dummy shares its row with a pair
unit, whose source strap blocks the Metal1 path to the rail, so its drain joins its gate riser on Metal2.

The load column holds 1.5 um by 60 um units at a 2.5 um pitch. It is centred at x = 16 um and reaches past
the left edge of the other rows and below the replica, so the small rows, the channel and the replica keep
their places. Its left trunks and a substrate bar of its own sit beyond its left end.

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
