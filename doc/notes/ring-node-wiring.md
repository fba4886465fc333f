# Ring node wiring and the top bound

The ring's top frequency (vctrl at vdd) must stay between 1.5 and 2.5 times 1/(RC) at every corner, and it
must do so on the schematic and on the drawn ring alike. The top ratio is lowest at fast and highest at slow,
by a factor of 1.2 to 1.26 in the ring bench. The window is 1.67 wide, so the drawn ring may run no slower
than about 0.76 of the schematic one, or the schematic leaves the window at slow or the drawn ring leaves it
at fast.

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
| MIM a node | 1.2 um square, 2.3 fF | 2.6 um square, 10.6 fF |
| NMOS starving diode | one unit | two units in series, so each starving device carries twice its current |
| Control copy | three units, stops at 3/4 of the R-branch current | five units, stops at 5/4 |
| Floor | three units in series, 1/12 | unchanged |
| Extracted node wiring | 3.1 fF to 4.9 fF | 2.9 fF (3.4 fF on n1, 7.6 fF on ck) |

The larger MIM also makes C about four fifths of the schematic node, so the ring follows the corner of C
more closely.

## Results

| Corner | Schematic floor / top | Drawn floor / top | Drawn against schematic, block bench |
|---|---|---|---|
| typ | 0.126 / 2.08 | 0.101 / 1.65 | 0.79 |
| slow | 0.146 / 2.34 | 0.118 / 1.87 | 0.80 |
| fast | 0.165 / 1.97 | 0.129 / 1.55 | 0.79 |

The schematic figures come from `signoff sim` runs of the ring bench at each corner. The drawn figures come
from ngspice runs of the same bench on the extracted ring netlist made while designing (run folders
ring/ext_v11_typ, ring/ext_v11_slow and ring/ext_v11_fast), and the last column from ngspice runs of the block
bench on the schematic and the extracted netlist (run folder ring/var/v11). The 2.6 um MIM was chosen over
2.55 um, where the schematic top reached 2.46 at ff, 1.08 V and 70 C, within 2% of its bound.

At the crossings the schematic gives 0.194 / 2.38 at ff, 1.08 V and 70 C with bcs passives, 0.138 / 2.24 at
ss with bcs passives and 0.212 / 2.13 at ff with wcs passives, from ngspice runs of copies of the ring bench
(run folder ring/cross). The block bench
puts the drawn ring at 0.77 to 0.81 of the schematic there.

## Cost

The ring's supply current at 100 kHz, interpolated between floor and top in the block bench at typical with
a 16 nA stand-in on pbias, is about 56 nA on the schematic (26.5 nA before) and 70 nA on the drawn ring (about
50 nA before, extrapolated past its top of 94 kHz). The budget line of 20 nA for the ring is not held, and
the whole circuit's 139 nA in the budget rises by about 29 nA on the schematic. The top frequency now reaches
2.38 times 1/(RC) on the schematic, which the phase generator must follow.
