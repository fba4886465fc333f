# Current window starting off lock

The first runs of the current bench counted only 6 clock edges in 125 us of the window with the logic on
transistors, where about 12 were expected.

Cause: the window deck shared its enable source with the lock deck, so en was low for its first 5 us and
reset the whole circuit. From a free operating point the reset synchroniser could also come up cleared,
which raises preset and pulls vctrl to the replica level.

Fix: the window deck holds en high from the start, and the synchroniser, armed and wake registers are given
the state that the locked circuit holds. The window still stops on 'timestep too small' after 9 us, so the
supply current row stays open.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run.
