Reference iconv current against the R-branch current

.include circuits/timing_copy.spice

* reference alone with iconv held at 70 mV
* en comes up through 10 kOhm. The phase output is held at 0.3 V as the phase generator would, and ready
* drives a small gate load.
vsup vdd 0 {vdd}
ren vdd en 10k
xref vdd 0 en vref iconv vpg iphase ready reference
vconv iconv 0 0.07
vph iphase 0 0.3
cready ready 0 5f

* resistor copy for the R-branch current
vrc rc 0 0.07
xrc rc 0 0 timing_resistor_copy

* The beta multiplier also has a zero-current solution, so the operating point starts near the biased one.
.nodeset v(vpg)={vdd-0.45}

.control
set num_threads=1
save v(vref) i(vconv) i(vrc)

* first pass finds vref, second reads R at that level
op
let vref_v = v(vref)
set vref_s = "$&vref_v"
alter vrc dc = $vref_s
op
let vref_v = $vref_s
let r_ohm = vref_v/abs(i(vrc))
let ir = vref_v/r_ohm
let iconv = abs(i(vconv))
let iconv_error_pct = 100*(iconv/ir - 1)
let vref_mv = 1000*vref_v
let iconv_na = 1e9*iconv
echo "vref_mv = $&vref_mv"
echo "iconv_na = $&iconv_na"
echo "iconv_error_pct = $&iconv_error_pct"
.endc

.end
