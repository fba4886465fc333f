# NMOS copies at nanoamps drift at ff and 70 C

Long lv NMOS devices reach a threshold near zero at ff and 70 C. A DC run of an NMOS diode at 4 nA with
copies of several widths gave ratios from 1.3 to 2 times the drawn ratio there, while PMOS copies of the
same currents stayed within a few tenths of a percent.

Fix: every precision copy (iconv, the amplifier tail, the ring floor and control limit, the preset feed) is
a PMOS unit of the reference mirror (w=1 um, l=32 um). NMOS copies remain only where their error speeds an
edge and sets no figure, as in the bias of the phase generator, and fractions are built from whole units in
series.
