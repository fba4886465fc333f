# Amplifier offset at the ff and 70 C crossing with wcs passives

## What was seen

The amplifier_offset row (systematic input offset over the vctrl band, at most 0.4 mV) is met at the three
corners (-0.26 mV worst, at fast) but gave +0.67 mV at the crossing of ff, 1.32 V and 70 C with wcs passives,
and -0.36 mV at ff, 1.08 V and 70 C with bcs passives (scratch run xamp of the crossing configuration). With
the larger pair that was tried for the mismatch budget line, the two figures were +0.81 mV and -0.75 mV.

## Cause

At 70 C the gate current of the NMOS load, drawn from da, unbalances the mirror. The return device xgi, a
small PMOS with its gate on da and its other terminals on vdd, feeds a matching current into da. Its current
follows vdd minus da, while the load's gate current follows da and the bias current follows the timing
resistor. The return was sized at the fast corner (bcs passives, 1.32 V). With wcs passives the bias current is
lower by the resistor ratio, so the same return current is a larger share of it and the offset turns positive.
At 1.08 V the return falls short and the offset turns negative. This reading rests on the device connections
and the signs of the two crossing figures. No bench has yet separated the two gate currents.

## Fix

Not done yet. A return that scales with the bias, for example a device whose gate current is drawn through a
copy of the tail, would track the resistor. The case stays in the pending list under crossings.
