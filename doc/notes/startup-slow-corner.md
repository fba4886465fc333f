# Start-up time at the slow corner

## What was seen

With the 10 ns step ceiling in the startup bench, startup_time was 79 us at typical (a run.sh copy) but
134 us at slow (signoff sim on the schematic), against 100 us. After the converter changes of that revision it
was 148 us in the enable case and 145 us in the supply ramp case at slow (run base_slow).

Two effects added up. The reference itself came within 5% only after 66 us to 73 us at slow, and afterwards
the amplifier coupled steps into vref that pulled the current out of the band again for about a microsecond
each, up to 152 us. The second effect has a note of its own (Amplifier steps coupled into vref).

## Cause

While xsu ran, it held vn at 0.28 V, which doubled the R-branch current and slewed the mirror gate vpg
(about 1.4 pF with the units of the ring and the amplifier) by 16 mV/us. The detector xkdet, a 1 um by 2 um
PMOS on vpg, charged k fast enough to cut xsu while vpg was still 40 mV to 60 mV above its final level, where
the mirror carried well under its final current. From there the loop closes the gap by itself, and its
slowest mode is set by vpg: a time constant of about 20 us at slow, because the mirror's own gain of 0.33
leaves only two thirds of the diode's conductance to pull vpg. ir fell to 79% after the release and re-entered
the band 40 us later.

## Fix

| device | before | after | reason |
|---|---|---|---|
| xsue source | vdd | vpg | xsu's current now comes out of vpg, so it pulls the mirror gate down while it lifts vn, and it fades as vpg approaches k plus a threshold |
| xkdet | 1 um by 2 um | 0.5 um by 4 um | four times weaker, so k rises only once vpg is near its final level |
| xcr | none | 36 um by 36 um cap_cmim on vref | absorbs the amplifier steps |

Once k is at vdd, the gate of xsu sits 0.4 V to 0.6 V above its source, so its channel leaks nothing from
vpg. The ratio figures with the previous start-up branch and with this one, on the same other circuits:

| figure | previous | now |
|---|---|---|
| mirror_ratio, fast, 1.08 V | -0.391% | -0.377% |
| mirror_ratio, typ, 1.2 V | -0.102% | -0.087% |
| iconv_ratio, fast | 0.515% | 0.546% |
| iconv_ratio, crossing x3 (ff, 1.32 V, 70 C, wcs passives) | 0.723% | 0.776% |

The iconv_ratio moves by up to 0.05 points at ff and 70 C, about 8 pA, which is the gate current of the two
start-up devices now tied to vpg. It stays well inside 1%.

The capacitor on vref holds vref near twice its final value when xsu releases, so ir drops to about 40% for
a while after the release. The loop recovers from that sooner than it did from the early release, because
vpg is already close to its final level.

## Results

start_us of the enable and supply ramp cases, schematic:

| corner | before | after |
|---|---|---|
| slow | 147.7 / 144.7 us | 43.9 / 52.9 us |
| typ | 73.4 / 79.3 us | 31.1 / 32.4 us |
| fast | not run | 22.2 / 16.6 us |

residual_na is 0.004 nA at slow and typical and 0.29 nA at fast, against 1 nA. After the reference has settled,
the amplifier steps still move ir by up to 3.9% (slow, enable case at 117 us), so the margin to the 5% band
there is about one point.

The figures after the fix come from scratch signoff sim runs of the startup bench on the schematic (st3_slow,
st3_typ, st3_fast). Before the fix, slow comes from a scratch signoff sim run (base_slow) and typical from a
run.sh copy of the bench (st_typ_10n). The design choices rest on ngspice runs of copies of the enable case
(p0_slow to p6_slow, p5_typ, p6_typ, p6_fast) and the supply ramp case (r6_slow, r6_typ). None of these is a
sign-off run. The ratio figures come from run.sh copies of the mirror and iconv benches (mc_base_fast,
mc_new_fast, mc_base_typ, ic_base_fast, icb_x3, ic_x3, and mdbg_v1 for the present typical point).
