Loop model parameters of the converter

.include circuits/timer_core.spice
.include circuits/timing_copy.spice

* converter fed by the reference
* The phases come from sources with 20 ns edges through 1 kOhm and a 150 ns gap. The amplifier loads vsample
* and vref with its gates, its output held near the lock level of vctrl.
.param fclk=100k per={1/fclk} gap=150n edge=20n start=80u istep=2n stepcycle=24 tstep={start+stepcycle*per}
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_src en 1k
xref vdd 0 en vref s pbias iphase ready reference
xconv vdd 0 en s p1 p2 vsample converter
xamp vdd 0 en 0 pbias vref vsample vamp amplifier
vamp vamp 0 0.2
xiph iphase iphase 0 0 sg13_lv_nmos w=0.3u l=2u
cready ready 0 5f
vp1 p1_src 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-gap-edge} {per})
vp2 p2_src 0 pulse(0 {vdd} {start+per/2} {edge} {edge} {per/2-gap-edge} {per})
rp1 p1_src p1 1k
rp2 p2_src p2 1k

* current step into s
* A step of 2 nA at a p1 edge, about an eighth of iconv, gives the two per-cycle poles of node s and the hold.
istep vdd s pwl(0 0 {tstep} 0 {tstep+10n} {istep})

* copies of the timing resistor and capacitor
* The frequency of the run is 1/(RC) of the copies, with R read at 70 mV.
vrc rc 0 0.07
xrc rc 0 0 timing_resistor_copy
vcc cc 0 pwl(0 0 1u 0.07)
xcc cc 0 timing_capacitor_copy

.options reltol=1e-4 vntol=1e-7

.control
set num_threads=1
save v(vdd) v(s) v(vsample) v(vref) v(ready) i(vrc) i(vcc)

* resistor copy at 70 mV, near vref at every corner
op
let r_ohm = 0.07/abs(i(vrc))
set r_s = "$&r_ohm"

* capacitor copy from its ramp current
tran 10n 1u
meas tran icap avg i(vcc) from=0.1u to=0.9u
let c_f = abs(icap)*1u/0.07
let f1 = 1/($r_s*c_f)
let f2 = 1.08*f1
let per1 = 1/f1
let per2 = 1/f2
let stop1 = 80u + 36*per1
let stop2 = 80u + 24*per2
set c_s = "$&c_f"
set f1_s = "$&f1"
set f2_s = "$&f2"
set per1_s = "$&per1"
set per2_s = "$&per2"
set stop1_s = "$&stop1"
set stop2_s = "$&stop2"
echo "r_ohm = $r_s"
echo "c_f = $c_s"

* step response at 1/(RC)
alterparam fclk = $f1_s
reset
tran 10n $stop1_s
let half = v(vdd)[0]/2
meas tran ready_at when v(ready)=half rise=1
let ready_delay = ready_at - 2.005u
echo "ready_delay_s = $&ready_delay"
let k = 0
while k < 36
  let t_end = 80u + k*$per1_s + $per1_s/2 - 150n - 1n
  let t_hold = 80u + (k + 1)*$per1_s - 75n
  meas tran vend_k find v(s) at=$&t_end
  meas tran vsample_k find v(vsample) at=$&t_hold
  meas tran vref_k find v(vref) at=$&t_hold
  echo "cycle $&k $&vend_k $&vsample_k $&vref_k"
  let k = k + 1
end
echo "f1_hz = $f1_s"

* settled level at a higher frequency, without the step
alterparam fclk = $f2_s
alterparam istep = 0
reset
tran 10n $stop2_s
let t_hold = 80u + 24*$per2_s - 75n
meas tran vsample2 find v(vsample) at=$&t_hold
echo "f2_hz = $f2_s"
echo "vsample2_v = $&vsample2"
.endc

.end
