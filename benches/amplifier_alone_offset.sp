Amplifier systematic offset at the load diode level

* amplifier alone, enabled, preset low, vref at 70 mV
vsup vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vref vref 0 0.07
vin vsample 0 0.07
xamp vdd 0 en preset pbias vref vsample vctrl amplifier

* pbias from one reference unit
xbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u
ibias pbias 0 16n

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
