* Beta-multiplier current reference

.subckt reference vdd vss en vref iconv vpg iphase ready

* enable inverter
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* weak-inversion pair, ratio K = 8
* Long channels keep DIBL and mismatch of the pair small. The K branch carries a quarter of the R-branch current
* into a quarter-width diode, which gives the same density ratio of 8 at a quarter of the current.
xm1 vn vn vss vss sg13_lv_nmos w=1u l=4u
xm2a vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2b vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2c vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2d vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2e vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2f vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2g vc vn vref vss sg13_lv_nmos w=4u l=4u
xm2h vc vn vref vss sg13_lv_nmos w=4u l=4u

* R of 5 MOhm
xr vref vss vss timing_resistor

* vref decoupling
* About 2 pF, because the amplifier's input pair couples its tail steps into vref. A step of vsample across
* vref during acquisition moves the tail by about 60 mV, which lifted vref by 10 mV and cut the R-branch
* current by 30% for a microsecond. The cap_cmim has no leakage, so it leaves the ratio alone.
xcr vref vss cap_cmim w=36u l=36u

* PMOS mirror
* The R-branch diode and iconv are each four 1 um by 32 um units in moderate inversion, so their ratio needs no
* narrow device and its mismatch stays near 0.5%. The copies that need no precision use the 0.5 um by 16 um unit
* of the same current density, because the gate current of every device on vpg at 70 C flows through the R
* branch and not through iconv, and the small units keep it under 0.5% of the ratio.
* xm4e stacks a second diode on the R branch whose gate vc biases every cascode, so each copy drain sits at vpg
* as the R-branch drain does.
* R branch, four units
xm4a vpg vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm4b vpg vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm4c vpg vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm4d vpg vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm4e vc vc vpg vdd sg13_lv_pmos w=8u l=1u

* K branch, one small unit
xm3a d3 vpg vdd vdd sg13_lv_pmos w=0.5u l=16u
xm3e vn vc d3 vdd sg13_lv_pmos w=2u l=1u

* iconv, four units, ratio one
xm5a d5 vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm5b d5 vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm5c d5 vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm5d d5 vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm5e iconv vc d5 vdd sg13_lv_pmos w=8u l=1u

* gate current compensation
* The gate current of every device on vpg, about 15 pA a unit at 70 C, flows through the R branch and not through
* iconv, and the floor and limit units of the ring sit on vpg too. Nine units of gate area on d5, which sits at
* vpg through the cascode, feed iconv about as much, because a unit with no drain voltage leaks more than a
* biased one. The ratio then stays within 0.2% at every corner and crossing.
xm5g1 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g2 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g3 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g4 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g5 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g6 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g7 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g8 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u
xm5g9 vdd d5 vdd vdd sg13_lv_pmos w=1u l=32u

* phase generator source, one unit
xm8a d8 vpg vdd vdd sg13_lv_pmos w=1u l=32u
xm8e iphase vc d8 vdd sg13_lv_pmos w=2u l=1u

* off state
* en low lifts vpg and grounds vn, but xm4e still feeds vc and xm2 still conducts at ff and 70 C
xoffp vpg en vdd vdd sg13_lv_pmos w=0.15u l=1u
xoffn vn enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* start-up
* Node k is held low while en is low and by xkc through a supply ramp, so xsu feeds vn until the biased
* detector xkdet lifts k. xsu draws its current from vpg, so the same current that lifts vn also pulls the
* mirror gate down, and it fades as vpg nears k plus a threshold. Once k is at vdd the gate of xsu sits
* above its source, so no start-up leakage reaches the R branch or the copies.
* xkdet is a weak copy, so that k rises only once vpg is near its final level and the injector does not
* leave the loop far from its operating point.
xkn k enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xkc k vss cap_cmim w=4u l=4u
xkdet k vpg vdd vdd sg13_lv_pmos w=0.5u l=4u
xsue sus enb vpg vdd sg13_lv_pmos w=0.3u l=0.13u
xsu vn k sus vdd sg13_lv_pmos w=0.15u l=20u

* ready detector
* A sink of about a quarter of the R-branch current from vn against an eighth from vpg (two units in series):
* rdet falls only once the NMOS side carries current. A supply ramp leaves vpg behind vdd and turns the PMOS
* copies on early, which must not read as biased.
xrpa rdet vpg rps vdd sg13_lv_pmos w=0.5u l=16u
xrpb rps vpg vdd vdd sg13_lv_pmos w=0.5u l=16u
xrn rdet vn vss vss sg13_lv_nmos w=1u l=4u
xrk rdet en vdd vdd sg13_lv_pmos w=0.15u l=1u

* ready delay
* An eighth of the R-branch current (two units in series) charges 37 fF once rdet is low, which holds ready low
* for about 15 us after the reference is biased and so past the end of a fast supply ramp.
xdpa dsrc vpg dps vdd sg13_lv_pmos w=0.5u l=16u
xdpb dps vpg vdd vdd sg13_lv_pmos w=0.5u l=16u
xds rdel rdet dsrc vdd sg13_lv_pmos w=0.15u l=0.13u
xdn rdel rdet vss vss sg13_lv_nmos w=0.3u l=0.13u
xdc rdel vss cap_cmim w=5u l=5u

* ready output
* The first inverter is long so that its crowbar current on the slow rdel ramp stays small. It flips once an enable.
xri1n rb rdel vss vss sg13_lv_nmos w=0.15u l=2u
xri1p rb rdel vdd vdd sg13_lv_pmos w=0.15u l=2u
xri2n ready rb vss vss sg13_lv_nmos w=0.3u l=0.13u
xri2p ready rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends reference

* Timing resistor, eight rhigh segments of 3676 squares in all
.subckt timing_resistor top bottom bulk
xr1 top r1 bulk rhigh w=0.5u l=193u
xr2 r1 r2 bulk rhigh w=0.5u l=193u
xr3 r2 r3 bulk rhigh w=0.5u l=193u
xr4 r3 r4 bulk rhigh w=0.5u l=193u
xr5 r4 r5 bulk rhigh w=0.5u l=193u
xr6 r5 r6 bulk rhigh w=0.5u l=193u
xr7 r6 r7 bulk rhigh w=0.5u l=193u
xr8 r7 bottom bulk rhigh w=0.5u l=193u
.ends timing_resistor
