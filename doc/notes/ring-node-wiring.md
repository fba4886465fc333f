# Ring node wiring and the top bound

The ring's top frequency (vctrl at vdd) must stay between 1.5 and 2.5 times 1/(RC) at every corner, and it
must do so on the schematic and on the drawn ring alike. The top ratio is lowest at fast and highest at slow,
by a factor of 1.2 to 1.26 in the ring bench. The window is 1.67 wide, so the drawn ring may run no slower than about 0.76 of the schematic
one, or the schematic leaves the window at slow or the drawn ring leaves it at fast.

## What failed

The first drawn ring ran at 0.52 of its schematic frequency in the block bench at typical (top 94.0 kHz
against 182 kHz, floor 9.2 kHz against 17.7 kHz). Its node wiring of 3.1 fF to 4.9 fF (4.2 fF on average)
stood against a 2.3 fF MIM and, as the ratio implies, about 2.2 fF of device capacitance. Scaled by 0.52, the
first cut's top ratios of 1.62 to 2.03 in the ring bench would have fallen to 0.84 to 1.06, near the locked
frequency.

## Fix

The layout was redrawn as described in the ring's layout failures, which brought the wiring to 2.5 fF a node
(7 fF on ck) and the drawn ring to 0.61 of the schematic. Shorter wiring alone could not reach 0.76, because
the via stack, the TopMetal1 strap and the fringe of the MIM plate over its Metal5 rim add about 1 fF a node
in the extraction.

The rest is in the circuit:

| Item | First cut | Now |
|---|---|---|
| MIM a node | 1.2 um square, 2.3 fF | 2.55 um square, 10.2 fF |
| NMOS starving diode | one unit | two units in series, so each starving device carries twice its current |
| Control copy | three units, stops at 3/4 of the R-branch current | five units, stops at 5/4 |
| Floor | three units in series, 1/12 | unchanged |
| Extracted node wiring | 3.1 fF to 4.9 fF | 2.85 fF (3.35 fF on n1, 7.5 fF on ck) |

The larger MIM also makes C about four fifths of the schematic node, so the ring follows the corner of C
more closely.

## Results

| Corner | Schematic floor / top | Drawn floor / top | Drawn against schematic, block bench |
|---|---|---|---|
| typ | 0.130 / 2.14 | 0.103 / 1.69 | 0.79 |
| slow | 0.151 / 2.38 | 0.121 / 1.90 | 0.79 |
| fast | 0.170 / 2.03 | 0.132 / 1.59 | 0.78 |

The schematic figures come from `signoff sim` runs of the ring bench at each corner. The drawn figures come
from ngspice runs of the same bench on the extracted ring netlist made while designing (run folders
ring/ext_v10_typ, ring/ext_v10_slow and ring/ext_v10_fast), and the last column from `signoff sim` runs of
the block bench on signoff/ring.toml with and without --schematic.

## Cost

The ring's supply current at 100 kHz, interpolated between floor and top in the block bench at typical with
a 16 nA stand-in on pbias, is about 54 nA on the schematic (26.5 nA before) and 68 nA on the drawn ring
(about 50 nA before, extrapolated past its top of 94 kHz). The budget line of 20 nA for the ring is therefore not held, and the whole circuit's
bound of 139 nA rises by about 28 nA. The top frequency now reaches 2.38 times 1/(RC) at slow on the
schematic, which the phase generator must follow.
