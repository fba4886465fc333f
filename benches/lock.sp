Wake-up timer lock from enable

.include circuits/timer_core.spice
.include circuits/timing_copy.spice
.include circuits/wake_timer.spice
.include build/logic/wake_logic_cosim.spice

* supply and enable
* en rises at 5 us with a 5 ns edge through 1 kOhm.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 1k

* pins, tied through 10 kOhm
rps3 ps3 0 10k
rps2 ps2 0 10k
rps1 ps1 0 10k
rps0 ps0 0 10k
rws3 ws3 0 10k
rws2 ws2 0 10k
rws1 ws1 0 10k
rws0 ws0 0 10k

xdut vdd 0 en ps3 ps2 ps1 ps0 ws3 ws2 ws1 ws0 wake wake_timer
cwake wake 0 50f

* copies of the timing resistor and capacitor
* The resistor copy steps through five levels around vref so that it can be read at the level found in the run.
* The capacitor copy is ramped from 0 V to 70 mV in 1 us, as the switched C swings in the circuit.
vrc rc 0 pwl(0 0.04 40u 0.04 41u 0.06 80u 0.06 81u 0.08 120u 0.08 121u 0.10 160u 0.10 161u 0.12 200u 0.12)
xrc rc 0 0 timing_resistor_copy
vcc cc 0 pwl(0 0 300u 0 301u 0.07)
xcc cc 0 timing_capacitor_copy

.option chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(en) v(xdut.clk) v(xdut.p1) v(xdut.p2) v(xdut.vref) v(wake) v(xdut.preset) v(xdut.ready) i(vrc) i(vcc)
save v(xdut.vctrl) v(xdut.xcore.xamplifier.da) v(xdut.xcore.vsample) v(xdut.xcore.s)
* A 5 ns step ceiling and a charge tolerance of 0.1 fC. The transistor model restarts a rejected step from the
* failed Newton iterate, so a first attempt that fails across a snap of the phase generator stops the run.
* The ceiling keeps that first attempt short, and the tolerance lets the error estimate shrink the steps inside
* the snap. With either alone the fast corner stopped (at 243 us with 5 ns, at 124 us and 238 us with 20 ns
* and 10 ns ceilings and the tolerance).
tran 20n 1.5m 0 5n

* resistor at each level, then at the vref of the run
meas tran i040 avg i(vrc) from=20u to=40u
meas tran i060 avg i(vrc) from=60u to=80u
meas tran i080 avg i(vrc) from=100u to=120u
meas tran i100 avg i(vrc) from=140u to=160u
meas tran i120 avg i(vrc) from=180u to=200u
meas tran vref_lock avg v(xdut.vref) from=1.3m to=1.5m
meas tran vdd_v avg v(vdd) from=1.3m to=1.5m
let r040 = 0.04/abs(i040)
let r060 = 0.06/abs(i060)
let r080 = 0.08/abs(i080)
let r100 = 0.10/abs(i100)
let r120 = 0.12/abs(i120)
let r_ohm = r040 + (vref_lock - 0.04)/0.02*(r060 - r040)
if vref_lock > 0.06
  let r_ohm = r060 + (vref_lock - 0.06)/0.02*(r080 - r060)
end
if vref_lock > 0.08
  let r_ohm = r080 + (vref_lock - 0.08)/0.02*(r100 - r080)
end
if vref_lock > 0.10
  let r_ohm = r100 + (vref_lock - 0.10)/0.02*(r120 - r100)
end

* capacitor from the ramp current
meas tran icap avg i(vcc) from=300.1u to=300.9u
let c_f = abs(icap)*1u/0.07

* lock level of vctrl against the load diode voltage of the amplifier
meas tran vctrl_lock avg v(xdut.vctrl) from=1.3m to=1.5m
meas tran da_lock avg v(xdut.xcore.xamplifier.da) from=1.3m to=1.5m
meas tran vsample_lock avg v(xdut.xcore.vsample) from=1.3m to=1.5m

* preset release and wake before the hold-off ends
meas tran preset_fall_us when v(xdut.preset)=0.6 fall=1
meas tran wake_max max v(wake) from=5u to=1.5m

echo "vdd = $&vdd_v" > lock.par
echo "r_ohm = $&r_ohm" >> lock.par
echo "c_f = $&c_f" >> lock.par
echo "t_stop = 1.5e-3" >> lock.par
echo "vref_v = $&vref_lock"
echo "r_ohm = $&r_ohm"
echo "c_f = $&c_f"
let preset_release_us = preset_fall_us*1e6 - 5
echo "preset_release_us = $&preset_release_us"
echo "wake_max_v = $&wake_max"
let vctrl_mv = 1000*vctrl_lock
let vctrl_da_mv = 1000*(vctrl_lock - da_lock)
let vsample_offset_mv = 1000*(vsample_lock - vref_lock)
echo "vctrl_mv = $&vctrl_mv"
echo "vctrl_da_mv = $&vctrl_da_mv"
echo "vsample_offset_mv = $&vsample_offset_mv"

set wr_singlescale
set wr_vecnames
let en = v(en)
let clk = v(xdut.clk)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let ready = v(xdut.ready)
let vctrl = v(xdut.vctrl)
let vsample = v(xdut.xcore.vsample)
let s = v(xdut.xcore.s)
wrdata lock.dat en clk p1 p2 ready vctrl vsample s
.endc

.end
