Wake-up timer mismatch from amplifier offset and mirror ratio

.include circuits/timer_core.spice

vsup vdd 0 {vdd}
ren vdd en 10k
xref vdd 0 en vref iconv itail ifloor iphase ready reference
vconv iconv 0 0.1
vsample vsample 0 0.067
xamp vdd 0 en 0 itail vref vsample vctrl amplifier
* The ring and phase generator are stopped so that the operating point is static. Their bias diodes still
* load ifloor and iphase as in the circuit.
xring vdd 0 0 vctrl ifloor ck ring
xph vdd 0 0 iphase ck p1 p2 clk phases

* The beta multiplier also has a zero-current solution, so the operating point is started near the biased one.
.nodeset v(xref.vpg)={vdd-0.3} v(xref.vn)=0.1 v(xref.vc)={vdd-0.6}

.control
set num_threads=1
save all @n.xref.xm2a.nsg13_lv_nmos[ids] @n.xref.xm2b.nsg13_lv_nmos[ids] @n.xref.xm2c.nsg13_lv_nmos[ids] @n.xref.xm2d.nsg13_lv_nmos[ids] @n.xref.xm2e.nsg13_lv_nmos[ids] @n.xref.xm2f.nsg13_lv_nmos[ids] @n.xref.xm2g.nsg13_lv_nmos[ids] @n.xref.xm2h.nsg13_lv_nmos[ids]

* mirror ratio at the mean level of s
* The first point only settles the sweep, because it can land on an unsettled solution of the start-up node.
dc vconv 0.0 0.1 0.05
let ir = @n.xref.xm2a.nsg13_lv_nmos[ids] + @n.xref.xm2b.nsg13_lv_nmos[ids] + @n.xref.xm2c.nsg13_lv_nmos[ids] + @n.xref.xm2d.nsg13_lv_nmos[ids] + @n.xref.xm2e.nsg13_lv_nmos[ids] + @n.xref.xm2f.nsg13_lv_nmos[ids] + @n.xref.xm2g.nsg13_lv_nmos[ids] + @n.xref.xm2h.nsg13_lv_nmos[ids]
let ratio = i(vconv)/ir

* amplifier input at the lock level of vctrl
* vctrl settled at 0.174 V in the typical lock run, so the offset is read where the output crosses that level.
dc vsample 0.04 0.10 0.0002
meas dc vsample_lock find v(vsample) when v(vctrl)=0.174
meas dc vref_dc avg v(vref)
let mirror_error = dc1.ratio[2] - 1
let offset = vsample_lock - vref_dc
let offset_mv = 1000*offset
let mirror_error_pct = 100*mirror_error
let freq_error_pct = 100*(mirror_error - offset/vref_dc)
echo "mirror_error_pct = $&mirror_error_pct"
echo "offset_mv = $&offset_mv"
echo "freq_error_pct = $&freq_error_pct"
.endc

.end
