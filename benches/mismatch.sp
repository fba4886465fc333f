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

.nodeset v(pbias)={vdd-0.35} v(xref.vn)=0.12 v(xref.vc)={vdd-0.64} v(xref.k)={vdd} v(vref)=0.08

.control
set num_threads=1
save all

* mirror ratio and the load diode voltage
* Where Newton, gmin and source stepping all fail, the operating point comes from a 1.5 ms transient from
* power-up. The start-up branch must fire and the mirror gate and the amplifier's load diode must settle:
* the 10 us default left the reference half started, with the ratio off by 56%, and after 300 us the load
* diode at slow was still 1.3 mV off. 200 ns steps give the same point as 50 ns steps within 0.2 uV.
optran 1 1 1 200n 1.5m 0
op
let ir = abs(i(ecopy))
let mirror_error = i(vconv)/ir - 1
let vref_v = v(vref)
let da_v = v(xamp.da)
set vref_s = "$&vref_v"
set da_s = "$&da_v"
set error_s = "$&mirror_error"

* amplifier input offset with vctrl at da
* vsample is set by secant steps on the output current, each an operating point of its own, so that every
* step has the same fallback as the first. A DC sweep solves its first point without it, and at ss and 0 C that
* point failed for some samples. Two points 2 mV either side of vref, then three secant steps.
alter vout dc = $da_s
let x = vref_v - 0.002
set x0_s = "$&x"
alter vin dc = $x0_s
op
let y = i(vout)
set y0_s = "$&y"
let x = $vref_s + 0.002
set x1_s = "$&x"
alter vin dc = $x1_s
op
let y = i(vout)
set y1_s = "$&y"
repeat 3
  let dy = $y1_s - $y0_s
  if abs(dy) > 0
    let x = $x1_s - $y1_s*($x1_s - $x0_s)/dy
    set x2_s = "$&x"
    alter vin dc = $x2_s
    op
    let y = i(vout)
    set x0_s = "$x1_s"
    set y0_s = "$y1_s"
    set x1_s = "$x2_s"
    set y1_s = "$&y"
  end
end
let crossing = $x1_s
let residual = $y1_s
echo "residual_a = $&residual"
let offset = crossing - $vref_s
let offset_mv = 1000*offset
let mirror_error_pct = 100*$error_s
let freq_error_pct = 100*($error_s - offset/$vref_s)
echo "mirror_error_pct = $&mirror_error_pct"
echo "offset_mv = $&offset_mv"
echo "freq_error_pct = $&freq_error_pct"
.endc

.end
