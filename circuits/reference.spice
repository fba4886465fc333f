* Beta-multiplier current reference

.subckt reference vdd vss en vref iconv itail ifloor iphase ready

* enable inverter, minimum devices for a static logic level
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* weak-inversion pair, ratio K = 8
* long channels keep DIBL and mismatch of the pair small
xm1 vn vn vss vss sg13_lv_nmos w=4u l=4u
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

* PMOS mirror, unit 4/8 in moderate inversion for matching
* The R branch stacks a second diode (xm4b) whose gate vc biases every cascode, so each copy drain sits at vpg exactly as the R-branch drain does.
xm4 vpg vpg vdd vdd sg13_lv_pmos w=4u l=8u
xm4b vc vc vpg vdd sg13_lv_pmos w=8u l=1u
xm3 d3 vpg vdd vdd sg13_lv_pmos w=4u l=8u
xm3b vn vc d3 vdd sg13_lv_pmos w=8u l=1u

* iconv copy, ratio one, cascoded
xm5 d5 vpg vdd vdd sg13_lv_pmos w=4u l=8u
xm5b iconv vc d5 vdd sg13_lv_pmos w=8u l=1u

* itail copy, half a unit
xm6 d6 vpg vdd vdd sg13_lv_pmos w=2u l=8u
xm6b itail vc d6 vdd sg13_lv_pmos w=4u l=1u

* floor and phase sinks from vn
* A thirteenth of a unit sets the ring floor near a third of the locked frequency, and a quarter of a unit starves
* the phase generator.
xm7 ifloor vn vss vss sg13_lv_nmos w=0.3u l=4u
xm8 iphase vn vss vss sg13_lv_nmos w=1u l=4u

* off state
* en low lifts vpg and grounds vn, so every branch is cut
xoffp vpg en vdd vdd sg13_lv_pmos w=0.15u l=1u
xoffn vn enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* start-up
* Node k is held low while en is low and by xkc through a supply ramp, so xsu feeds vn until the biased
* detector xkdet lifts k. Injecting into vn keeps start-up leakage out of the R branch and the copies.
xkn k enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xkc k vss cap_cmim w=4u l=4u
xkdet k vpg vdd vdd sg13_lv_pmos w=1u l=2u
xsue sus enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsu vn k sus vdd sg13_lv_pmos w=0.15u l=20u

* ready detector
* A quarter-unit sink from vn against an eighth-unit source from vpg: rdet falls only once the NMOS side carries
* current. A supply ramp leaves vpg behind vdd and turns the PMOS copies on early, which must not read as biased.
xrp rdet vpg vdd vdd sg13_lv_pmos w=0.5u l=8u
xrn rdet vn vss vss sg13_lv_nmos w=1u l=4u
xrk rdet en vdd vdd sg13_lv_pmos w=0.15u l=1u

* ready delay
* An eighth-unit copy charges 37 fF once rdet is low, which holds ready low for about 15 us after the reference
* is biased and so past the end of a fast supply ramp.
xdp dsrc vpg vdd vdd sg13_lv_pmos w=0.5u l=8u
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
