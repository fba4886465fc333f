# Gate leakage of the mirror units at 70 C

At 70 C each 32 um2 PMOS unit of the reference mirror leaks about 15 pA through its gate. The gate current
of every unit on the mirror line flows through the R-branch diode besides its own current, which at a
15 nA branch current shifts the iconv ratio by several tenths of a percent at fast.

Fix: nine compensating units on the iconv side draw the same gate current from the diode side of the
cascode, which brings the ratio within 0.3% at every corner and supply (mirror_ratio row, -0.25% at worst).
