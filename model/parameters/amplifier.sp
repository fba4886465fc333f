Loop model parameters of the amplifier

.include circuits/timer_core.spice
.include levels.inc

vsup vdd 0 {vdd}
ren vdd en 10k
xref vdd 0 en vref iconv pbias iphase ready reference
vconv iconv 0 0.07
vph iphase 0 0.3
.nodeset v(pbias)={vdd-0.4} v(xref.vn)=0.1 v(xref.vc)={vdd-0.7}

* amplifier with vctrl held at the lock level
* vsample is swept about vref, and the output current gives the offset, gm and the tail current.
vin vsample_src 0 0.07
rsample vsample_src vsample 10k
xamp vdd 0 en 0 pbias vref vsample vctrl amplifier
vout vctrl 0 {vlock}
xring vdd 0 0 vctrl pbias ck ring

* amplifier slewing C_L
* vsample2 steps from 60 mV under vref to 60 mV over it at 2 us, so C_L charges with the output current that the
* sweep gives at the same input.
.param vlow=0.01 vhigh=0.13
vin2 vsample2_src 0 pulse({vlow} {vhigh} 2u 10n 10n 1 2)
rsample2 vsample2_src vsample2 10k
xamp2 vdd 0 en 0 pbias vref vsample2 vctrl2 amplifier
xring2 vdd 0 0 vctrl2 pbias ck2 ring

* amplifier in preset
* vctrl3 settles at the replica level with both inputs on vref.
xamp3 vdd 0 en vdd pbias vref vref vctrl3 amplifier
xring3 vdd 0 0 vctrl3 pbias ck3 ring

.control
set num_threads=1

* levels at the operating point
op
let vref_v = v(vref)
let preset_v = v(vctrl3)
let low = vref_v - 0.06
let high = vref_v + 0.06
set vref_s = "$&vref_v"
set low_s = "$&low"
set high_s = "$&high"
echo "vref_v = $vref_s"
echo "preset_v = $&preset_v"

* output current against vsample
dc vin $low_s $high_s 0.2m
meas dc crossing when i(vout)=0
let slope = deriv(i(vout))
meas dc gm find slope at=crossing
let offset = crossing - $vref_s
let last = length(i(vout)) - 1
let source_end = i(vout)[last]
let sink_end = i(vout)[0]
echo "offset_v = $&offset"
echo "gm_s = $&gm"
echo "input_step_v = 0.06"
echo "saturated_a = $&source_end"
echo "sink_a = $&sink_end"

* slew of vctrl2
alterparam vlow = $low_s
alterparam vhigh = $high_s
reset
tran 50n 600u
meas tran t_from when v(vctrl2)=0.05 rise=1
meas tran t_to when v(vctrl2)=0.15 rise=1
let slew = 0.1/(t_to - t_from)
echo "slew_v_per_s = $&slew"
.endc

.end
