Wake-up timer hold droop of vsample at the lock frequency

.include circuits/timer_core.spice
.include circuits/timing_copy.spice

* clock at 1/(RC) of the corner
* The phases come from sources with 20 ns edges through 1 kOhm and a 200 ns gap. Their period is set from the
* copies of R and C, measured in a first run, so that the converter holds vsample as long as in the locked loop.
.param fclk=100k per={1/fclk} gap=200n edge=20n
vsup vdd 0 {vdd}
ren vdd en 10k
vp1 p1_src 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-gap-edge} {per})
vp2 p2_src 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2-gap-edge} {per})
rp1 p1_src p1 1k
rp2 p2_src p2 1k

* converter with its reference and the amplifier on vsample
xref vdd 0 en vref s pbias iphase ready reference
vph iphase 0 0.3
xconv vdd 0 en s p1 p2 vsample converter
xamp vdd 0 en 0 pbias vref vsample vamp amplifier
vamp vamp 0 0.2
xring vdd 0 0 vamp pbias ck ring

* copies of the timing resistor and capacitor
vrc rc 0 pwl(0 0.07 1u 0.07 1.1u 0.09)
xrc rc 0 0 timing_resistor_copy
vcc cc 0 pwl(0 0 2u 0 3u 0.07)
xcc cc 0 timing_capacitor_copy

.control
set num_threads=1
save v(vsample) v(vref) v(p2) i(vrc) i(vcc)

* measure R and C
tran 10n 4u
meas tran i070 avg i(vrc) from=0.5u to=1u
meas tran i090 avg i(vrc) from=1.5u to=2u
meas tran icap avg i(vcc) from=2.1u to=2.9u
let c_f = abs(icap)*1u/0.07
let r_ohm = 0.08/(abs(i070) + abs(i090))*2
let f_lock = 1/(r_ohm*c_f)
echo "f_lock_hz = $&f_lock"
set f_s = "$&f_lock"

* run 40 cycles at that frequency
let per = 1/f_lock
let tstop = 41*per
let t_avg = 39*per
let t_from = 39*per + per - 200n + 50n
let t_to = 40*per + per/2 - 50n
set tstop_s = "$&tstop"
set avg_s = "$&t_avg"
set from_s = "$&t_from"
set to_s = "$&t_to"
alterparam fclk = $f_s
reset
tran 20n $tstop_s
meas tran vref_v avg v(vref) from=$avg_s to=$tstop_s

* droop over the last hold, from 50 ns after p2 falls to 50 ns before p2 rises
meas tran v_from find v(vsample) at=$from_s
meas tran v_to find v(vsample) at=$to_s
let droop_pct = 100*(v_to - v_from)/vref_v
let vsample_mv = 1000*v_to
let vref_mv = 1000*vref_v
echo "vsample_mv = $&vsample_mv"
echo "vref_mv = $&vref_mv"
echo "droop_pct = $&droop_pct"
.endc

.end
