Wake-up timer amplifier systematic offset within 15 mV of the load diode voltage

.include circuits/timer_core.spice

vsup vdd 0 {vdd}
ren vdd en 10k
xref vdd 0 en vref iconv pbias iphase ready reference
vconv iconv 0 0.07
vph iphase 0 0.3

* amplifier with its output held
* vctrl is held by vout at each level of the band, and vsample is swept until the amplifier's output current
* crosses zero, which gives the input offset at that output level.
vin vsample_src 0 0.07
rsample vsample_src vsample 10k
xamp vdd 0 en 0 pbias vref vsample vctrl amplifier
vout vctrl 0 0.2

* The stopped ring loads pbias and vctrl as in the circuit. Its control device's gate current balances that of
* the load devices on da.
xring vdd 0 0 vctrl pbias ck ring

.nodeset v(pbias)={vdd-0.4} v(xref.vn)=0.1 v(xref.vc)={vdd-0.7}

.control
set num_threads=1

* load diode voltage and the band around it
op
let vref_v = v(vref)
let da_v = v(xamp.da)
let from = vref_v - 0.008
let to = vref_v + 0.008
let da_mv = 1000*da_v
set vref_s = "$&vref_v"
set from_s = "$&from"
set to_s = "$&to"
set worst = 0

* offset at five levels from da - 15 mV to da + 15 mV
let step = -2
while step <= 2
  let level = op1.da_v + 0.0075*step
  alter vout dc = $&level
  dc vin $from_s $to_s 1e-5
  meas dc crossing when i(vout)=0
  let offset = 1000*(crossing - $vref_s)
  echo "level $&op1.level offset_mv $&offset"
  let worse = abs(offset) gt abs($worst)
  if worse
    set worst = "$&offset"
  end
  setplot op1
  let step = step + 1
end
echo "da_mv = $&da_mv"
echo "offset_mv = $worst"
.endc

.end
