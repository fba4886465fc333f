# Amplifier: offset at the fast corner

## Problem

The row amplifier_offset (benches/amplifier_offset.sp) gave -0.406 mV at fast (ff, 1.32 V, 70 C, bcs), against
+-0.4 mV, with -0.19 mV at typical and -0.10 mV at slow. The worst point is the low end of the band.

## Cause

Probed with ammeters in a copy of the bench (vsample at vref, vctrl held), the output node balances these
gate and leakage currents besides the two mirror branches:

| corner | load gates, from da | ring control gates, from vctrl | preset stack leakage, from vctrl | pair current |
|---|---|---|---|---|
| typ | 20.6 pA | about 8 pA | 0.9 pA | 3.9 nA |
| slow | 4.3 pA | about 1.4 pA | 0 | 2.6 nA |
| fast | 132 pA | 44 to 70 pA | 37 pA | 6.9 nA |

The load gates draw more from da than the ring and the preset stack draw from vctrl, so the diode side needs
more current and the offset is negative at every corner, most at fast. Over the band the offset also moves by
0.5 mV at fast (0.2 mV at typical), from the output conductance: about 1.4 nS of the load stack, whose 0.18 V
is only about 6 UT at 70 C, and about 0.9 nS of the ring's gate current, which grows with vctrl. The enable
clamp xoff plays no part (removing it moved the figures by 5 uV).

## Fix

xgi, a 0.15 um by 1 um sg13_lv_pmos with its gate on da and drain, source and well on vdd, returns hole
tunnelling current into da: about 30 pA at fast, 6 pA at typical, 1 pA at slow. Its ratio over the corners
(5.3 : 1 : 0.18) follows that of the load gate current (6.4 : 1 : 0.21), because both follow the oxide, so it
takes most of the imbalance at fast and little at typical, where the mismatch budget is set. Sitting on da it
adds nothing to the output conductance at vctrl. A gate load on vctrl to balance the load gates would have
more than doubled the slope over the band, and an off NMOS from vctrl (a second preset-type stack) was 3 times
too strong at fast and 10 times weaker at typical.

Figures (schematic, signoff sim), before and after:

| figure | typ | slow | fast |
|---|---|---|---|
| amplifier_offset.offset_mv | -0.189 / -0.149 | -0.104 / -0.096 | -0.406 / -0.257 (band -0.257 to +0.239) |
| amplifier supply current, block alone, 16 nA bias diode | 8.390 / 8.394 nA | 8.043 / 8.043 nA | 15.243 / 15.266 nA |
| signoff/amplifier.toml offset (extracted) | -0.126 / -0.088 | -0.038 / -0.033 | -0.165 / +0.073 |

mismatch (typ, 50 samples, 3 sigma of freq_error_pct): -3.65/+3.24% before, -3.72/+3.21% after, against +-4%.
The typical offset moves up by 0.04 mV, which moves the mean frequency error down by about 0.05%.

## Left open

- The supply dependence of xgi: at ff, 1.08 V, 70 C it returns about half as much, and amplifier_offset there
  is -0.354 mV (-0.414 mV before).
- The bench amplifier_offset takes da from an operating point with vsample at 70 mV, not at vref. At fast
  vref is 93.9 mV, the diode side then carries most of the tail, and da is 13.6 mV above the load diode
  voltage at balance (4.9 mV at typical, 0.4 mV at slow, 14.7 mV at ff, 1.32 V, 70 C, wcs). The row's band at
  fast is therefore -1.4 mV to +28.6 mV around the balanced da. With da taken at vref, a scratch copy gives
  -0.58 mV at fast (-0.73 mV before), -0.18 mV at typical and -0.10 mV at slow. The low end of the true band
  at fast needs more gain at vctrl, not a further shift. The lock bench compares vctrl with da at lock
  (+9.5 mV at typical, +12.3 mV at slow), where the fast offset is about -0.04 mV after the fix.
- At ff, 1.32 V, 70 C, wcs passives the row's (shifted) band reads +0.44 mV before and +0.67 mV after at its
  high end; with da taken at vref it reads -0.74 mV before and -0.50 mV after at its low end.

The figures in this note come from ngspice runs of the schematic made while designing, not from the sign-off run,
except the signoff/amplifier.toml row, which is from `signoff run signoff/amplifier.toml`.
