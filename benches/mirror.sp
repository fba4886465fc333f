Wake-up timer iconv mirror ratio

.include circuits/timer_core.spice
.include circuits/timing_copy.spice

* reference with its converter node held over the sawtooth range
vsup vdd 0 {vdd}
ren vdd en 10k
xref vdd 0 en vref iconv pbias iphase ready reference
vconv iconv 0 0.1

* R-branch current
* A copy of the timing resistor is held at vref by an ideal buffer of the bench, so its current is the R-branch
* current without a probe into the reference.
ecopy rcopy 0 vref 0 1
xrcopy rcopy 0 0 timing_resistor_copy

* real loads on the other copies
xamp vdd 0 en 0 pbias vref vref vctrl amplifier
* The ring and phase generator are stopped so that the operating point is static. Their bias devices still
* load pbias and iphase as in the circuit.
xring vdd 0 0 vctrl pbias ck ring
xph vdd 0 0 iphase ck p1 p2 clk phases

* The beta multiplier also has a zero-current solution, so the operating point is started near the biased one.
.nodeset v(pbias)={vdd-0.4} v(xref.vn)=0.1 v(xref.vc)={vdd-0.7}

.control
set num_threads=1
save all
* The first point only settles the sweep, because it can land on an unsettled solution of the start-up node.
dc vconv 0.0 0.2 0.01
let ir = abs(i(ecopy))
let error = 100*(i(vconv)/ir - 1)
let vds_diff = 1000*(v(xref.d5) - v(pbias))
meas dc error_max max error from=0.02 to=0.2
meas dc error_min min error from=0.02 to=0.2
meas dc vds_max max vds_diff from=0.02 to=0.2
meas dc vds_min min vds_diff from=0.02 to=0.2
meas dc vref_v avg v(vref) from=0.02 to=0.2
let mirror_error_pct = error_max
if abs(error_min) > abs(error_max)
  let mirror_error_pct = error_min
end
let cascode_vds_mv = vds_max
if abs(vds_min) > abs(vds_max)
  let cascode_vds_mv = vds_min
end
echo "mirror_error_pct = $&mirror_error_pct"
echo "cascode_vds_mv = $&cascode_vds_mv"
let vref_mv = 1000*vref_v
echo "vref_mv = $&vref_mv"
.endc

.end
