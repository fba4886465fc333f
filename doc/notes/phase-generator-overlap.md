# Phase generator: overlapping phases and crowbar current

A first redraw took p2 from an inverter on a starved delay tap of ck and p1 from a NOR of ck and a later
tap. Both phases then followed the slow ck ramp through the same threshold, so p1 fell while p2 rose and
the two overlapped by the whole edge (gap analysis found no gap at all).

Fix: ck is sharpened once (starved inverter, then one narrow long regenerative inverter), and a cross-coupled
NOR latch makes the phases from the sharp clock. Each phase falls at once on the clock edge and rises
through one and a half starved units only after the other phase is low. The gap is 50 ns to 130 ns over the
corners and the delay from ck stays under a sixth of the top period (phases_range bench).

The block's current is set by crowbar charge in the sharpener and the regenerative stage while ck ramps
(about 70 fC per cycle each at 70 kHz). A six-transistor Schmitt trigger in place of the regenerative
inverter drew two to four times more. Twelve sharpener units with a 3 um long regenerative stage gave the
least sum of those tried, 25.0 nA at 100 kHz in the phases_current bench against the 25 nA line.

The sharpener and regenerative stage described here were later replaced, because their crowbar current at
ff and 70 C was several times the 25 nA line. The note 'Phase generator: supply current at the fast corner'
describes the present design.
