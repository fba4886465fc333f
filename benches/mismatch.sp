Wake-up timer mismatch from amplifier offset and mirror ratio

.include circuits/timer_core.spice
.include circuits/timing_copy.spice

vsup vdd 0 {vdd}
ren vdd en 10k
xref vdd 0 en vref iconv pbias iphase ready reference
vconv iconv 0 0.07

* R-branch current
* A copy of the timing resistor is held at vref by an ideal buffer of the bench, so its current is the R-branch
* current without a probe into the reference.
ecopy rcopy 0 vref 0 1
xrcopy rcopy 0 0 timing_resistor_copy

* amplifier with its output held
* vctrl is held at the load diode voltage da of the sample, within a few mV of where the loop locks, and vsample
* is swept until the amplifier's output current crosses zero.
vin vsample_src 0 0.07
rsample vsample_src vsample 10k
xamp vdd 0 en 0 pbias vref vsample vctrl amplifier
vout vctrl 0 0.2

* The ring and phase generator are stopped so that the operating point is static. Their bias devices still
* load pbias, iphase and vctrl as in the circuit.
xring vdd 0 0 vctrl pbias ck ring
xph vdd 0 0 iphase ck p1 p2 clk phases

.nodeset v(pbias)={vdd-0.4} v(xref.vn)=0.1 v(xref.vc)={vdd-0.7} v(xref.k)={vdd}

.control
set num_threads=1
save all

* mirror ratio and the load diode voltage
op
let ir = abs(i(ecopy))
let mirror_error = i(vconv)/ir - 1
let vref_v = v(vref)
let da_v = v(xamp.da)
set vref_s = "$&vref_v"
set da_s = "$&da_v"
set error_s = "$&mirror_error"
let from = vref_v - 0.01
let to = vref_v + 0.01
set from_s = "$&from"
set to_s = "$&to"

* amplifier input offset with vctrl at da
alter vout dc = $da_s
dc vin $from_s $to_s 1e-5
meas dc crossing when i(vout)=0
let offset = crossing - $vref_s
let offset_mv = 1000*offset
let mirror_error_pct = 100*$error_s
let freq_error_pct = 100*($error_s - offset/$vref_s)
echo "mirror_error_pct = $&mirror_error_pct"
echo "offset_mv = $&offset_mv"
echo "freq_error_pct = $&freq_error_pct"
.endc

.end
