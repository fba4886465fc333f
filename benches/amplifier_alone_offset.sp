Amplifier systematic offset at the load diode level

* amplifier alone, enabled, preset low, vref at 70 mV
vsup vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vref vref 0 0.07
vin vsample 0 0.07
xamp vdd 0 en preset pbias vref vsample vctrl amplifier

* pbias from the four units of the R branch at its typical current
xbias1 pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u
xbias2 pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u
xbias3 pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u
xbias4 pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u
ibias pbias 0 16n

* ring control stack on vctrl
* Its gates draw leakage from vctrl at 70 C, as the load gates draw it from da, so the stack is part of the
* amplifier's load in the timer.
vpc pc 0 0.8
xctl1 pc vctrl c1 0 sg13_lv_nmos w=0.5u l=20u
xctl2 c1 vctrl c2 0 sg13_lv_nmos w=0.5u l=20u
xctl3 c2 vctrl c3 0 sg13_lv_nmos w=0.5u l=20u
xctl4 c3 vctrl c4 0 sg13_lv_nmos w=0.5u l=20u
xctl5 c4 vctrl c5 0 sg13_lv_nmos w=0.5u l=20u
xctl6 c5 vctrl c6 0 sg13_lv_nmos w=0.5u l=20u
xctl7 c6 vctrl c7 0 sg13_lv_nmos w=0.5u l=20u
xctl8 c7 vctrl 0 0 sg13_lv_nmos w=0.5u l=20u

.control
set num_threads=1
save v(vctrl) v(xamp.da)

* sweep vsample across vref until vctrl meets da
dc vin 0.064 0.076 1e-5
let balance = v(vctrl) - v(xamp.da)
meas dc crossing when balance=0
meas dc da_v find v(xamp.da) when balance=0
let offset_mv = 1000*(crossing - 0.07)
let da_mv = 1000*da_v
echo "da_mv = $&da_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
