Wake-up timer ring floor and top against 1/(RC)

.include circuits/timer_core.spice
.include circuits/timing_copy.spice

* ring with vctrl forced
* The bench drives vctrl through 10 kOhm in place of the amplifier, so the ring runs at its floor with vctrl at vss
* and at its top with vctrl at vdd. The amplifier still loads pbias, with its output held where it locks and
* both inputs on vref.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_src en 1k
.param vctrl_top=0
vctl vctrl_src 0 pwl(0 0 1u {vctrl_top})
rctl vctrl_src vctrl 10k
xref vdd 0 en vref s pbias iphase ready reference
xring vdd 0 en vctrl pbias ck ring
xamp vdd 0 en 0 pbias vref vref vamp amplifier
vamp vamp 0 0.2

* load on ck
* The phase generator and the converter are left out, because the regenerative stage of the phase generator
* stopped the solver at its snap in the floor run at fast. The ring sees the phase generator only as the gates
* of its sharpening stage, which the inverter below stands in for, and iphase sinks into a unit diode as it does
* there.
cw_ck ck 0 3f
xckp sc ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xckn sc ck 0 0 sg13_lv_nmos w=0.3u l=0.13u
xiph iphase iphase 0 0 sg13_lv_nmos w=0.3u l=2u

* copies of the timing resistor and capacitor
* The resistor copy steps through four levels around vref, so that it can be read at the vref of the run.
vrc rc 0 pwl(0 0.05 100u 0.05 101u 0.07 200u 0.07 201u 0.09 300u 0.09 301u 0.11)
xrc rc 0 0 timing_resistor_copy
vcc cc 0 pwl(0 0 1u 0.07)
xcc cc 0 timing_capacitor_copy

.control
set num_threads=1
save v(vdd) v(ck) v(vref) i(vrc) i(vcc)

* floor with vctrl at vss, two periods after one of settling
* The floor period reaches 120 us on the extracted ring at slow, so only two periods fit before 500 us.
* A 5 ns step ceiling, as in the top run, keeps some 20 steps on every edge of a ring node.
tran 50n 500u 0 5n
meas tran vref_v avg v(vref) from=400u to=500u
meas tran vdd_v avg v(vdd) from=400u to=500u
let half = vdd_v/2
set half_s = "$&half"
set vdd_s = "$&vdd_v"
meas tran fl1 when v(ck)=$half_s rise=2
meas tran fl2 when v(ck)=$half_s rise=4
let floor_hz = 2/(fl2 - fl1)
set floor_s = "$&floor_hz"
meas tran icap avg i(vcc) from=0.1u to=0.9u
let c_f = abs(icap)*1u/0.07
set c_s = "$&c_f"

* resistor at the vref of the run
meas tran i050 avg i(vrc) from=50u to=100u
meas tran i070 avg i(vrc) from=150u to=200u
meas tran i090 avg i(vrc) from=250u to=300u
meas tran i110 avg i(vrc) from=350u to=400u
let r050 = 0.05/abs(i050)
let r070 = 0.07/abs(i070)
let r090 = 0.09/abs(i090)
let r110 = 0.11/abs(i110)
let r_ohm = r050 + (vref_v - 0.05)/0.02*(r070 - r050)
if vref_v > 0.07
  let r_ohm = r070 + (vref_v - 0.07)/0.02*(r090 - r070)
end
if vref_v > 0.09
  let r_ohm = r090 + (vref_v - 0.09)/0.02*(r110 - r090)
end
set r_s = "$&r_ohm"

* top with vctrl at vdd
* vctrl rises to vdd after the operating point, because the operating point with vctrl at vdd and en low
* does not converge at ss, 0 C and bcs passives.
alterparam vctrl_top = $vdd_s
reset
tran 20n 150u 0 5n
meas tran tp1 when v(ck)=$half_s td=100u rise=1
meas tran tp2 when v(ck)=$half_s td=100u rise=6
let top_hz = 5/(tp2 - tp1)

let floor_ratio = $floor_s*$r_s*$c_s
let top_ratio = top_hz*$r_s*$c_s
echo "r_ohm = $r_s"
echo "c_f = $c_s"
echo "floor_hz = $floor_s"
echo "top_hz = $&top_hz"
echo "floor_ratio = $&floor_ratio"
echo "top_ratio = $&top_ratio"
.endc

.end
