Wake-up timer supply current split by block

.include circuits/timer_core.spice
.include circuits/timing_copy.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and enables
* Each block has a supply of its own so that its current is read alone. The supplies ramp from zero over 10 us
* and every run starts from that state (uic), as in the phase generator's current bench. The phase generator's
* enable is its own, which the search runs hold low.
vs_ref vdd_ref 0 pwl(0 0 10u {vdd})
vs_conv vdd_conv 0 pwl(0 0 10u {vdd})
vs_amp vdd_amp 0 pwl(0 0 10u {vdd})
vs_ring vdd_ring 0 pwl(0 0 10u {vdd})
vs_ph vdd_ph 0 pwl(0 0 10u {vdd})
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 15u 0 15.005u {vdd})
ren en_src en 1k
vphen en_ph_src 0 pulse(0 {vdd} 15u 5n 5n 1 2)
rphen en_ph_src en_ph 1k

* blocks
* The amplifier runs with its inputs on the converter and its output into the held vctrl, so its tail and
* its mirror carry what they carry in lock. The clock drives the two cells that sit on clk in the synthesised
* wake logic, on a supply that is not read.
xref vdd_ref 0 en vref s pbias iphase ready reference
xconv vdd_conv 0 en s p1 p2 vsample converter
xamp vdd_amp 0 en 0 pbias vref vsample vctrl amplifier
xring vdd_ring 0 en vctrl pbias ck ring
xph vdd_ph 0 en_ph iphase ck p1 p2 clk phases
cw_s s 0 5f
cw_vref vref 0 3f
cw_vsample vsample 0 3f
cw_vctrl vctrl 0 5f
cw_pbias pbias 0 5f
cw_ck ck 0 3f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
xcount q qn clk qn run vdd 0 sg13g2_dfrbp_1
xgate gclk clk run vdd 0 sg13g2_lgcp_1
vrun run 0 {vdd}
cw_clk clk 0 10f
cw_q q 0 2f
cw_qn qn 0 2f
cw_gclk gclk 0 5f

* ring control
* The search run ramps vctrl from 0.1 V to 0.4 V over 200 us, and the current run holds it where the ring
* ran at 1/(RC) of the copies. The 100 kOhm lets the amplifier's output current through with a few mV.
vctrl vctrl_src 0 pulse(0.1 0.4 60u 200u 1n 1 2)
rctrl vctrl_src vctrl 100k

* copies of the timing resistor and capacitor
* The resistor copy steps through four levels around vref, so that it can be read at the vref of the run.
vrc rc 0 pwl(0 0.05 20u 0.05 21u 0.07 40u 0.07 41u 0.09 60u 0.09 61u 0.11)
xrc rc 0 0 timing_resistor_copy
vcc cc 0 pwl(0 0 1u 0.07)
xcc cc 0 timing_capacitor_copy

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(ck) v(vctrl) v(vref) i(vrc) i(vcc)

* search with the phase generator held off
* With the phase generator off the block has no fast edge, so the search runs with a 10 ns step ceiling.
* With a 50 ns ceiling the search stopped on 'timestep too small' at a ring node at fast.
alter @vphen[pulse] = [ 0 0 15u 5n 5n 1 2 ]
tran 50n 260u 0 10n uic

* read R at vref and C
meas tran vref_v avg v(vref) from=200u to=260u
meas tran vdd_v avg v(vdd) from=200u to=260u
meas tran icap avg i(vcc) from=0.1u to=0.9u
meas tran i050 avg i(vrc) from=10u to=20u
meas tran i070 avg i(vrc) from=30u to=40u
meas tran i090 avg i(vrc) from=50u to=60u
meas tran i110 avg i(vrc) from=70u to=80u
let c_f = abs(icap)*1u/0.07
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
let f_rc = 1/(r_ohm*c_f)

* find the ramp level where the ring crosses 1/(RC)
* Each ck period gives one frequency at the mean vctrl over it, which is vctrl at its middle on the ramp.
* The level is interpolated on the logarithm of frequency between the two periods around 1/(RC).
let half = vdd_v/2
let tt = time
let ck = v(ck)
let vc = v(vctrl)
let n = length(tt)
let previous = -1
let f_low = 0
let v_low = 0
let slope = 0
let vctrl_lock = -1
let i = 1
while i < n
  let j = i - 1
  if ck[j] < half & ck[i] >= half & tt[i] > 60u
    let edge = tt[j] + (tt[i] - tt[j])*(half - ck[j])/(ck[i] - ck[j])
    if previous > 0
      let f_period = 1/(edge - previous)
      let middle = (edge + previous)/2
      let k = i
      while tt[k] > middle
        let k = k - 1
      end
      let v_period = vc[k]
      if f_period >= f_rc & vctrl_lock < 0 & f_low > 0
        let slope = ln(f_period/f_low)/(v_period - v_low)
        let vctrl_lock = v_low + ln(f_rc/f_low)/slope
      end
      let f_low = f_period
      let v_low = v_period
    end
    let previous = edge
  end
  let i = i + 1
end
if vctrl_lock < 0
  echo "error: the ring never reached 1/(RC) on the vctrl ramp"
  quit 1
end

* correct the level once
* The ring runs at that level alone for a few periods, and one secant step on the ramp's slope corrects
* the level for the spread of frequency within the ramp's periods.
* Values pass from one run to the next as strings, since each run starts a plot of its own.
let tcheck = 80u + 5/f_rc
let tstop = 100u + 14/f_rc
set lock_s = "$&vctrl_lock"
set half_s = "$&half"
set frc_s = "$&f_rc"
set slope_s = "$&slope"
set tcheck_s = "$&tcheck"
set tstop_s = "$&tstop"
set vdd_s = "$&vdd_v"
alter @vctrl[pulse] = [ $lock_s $lock_s 0 1n 1n 1 2 ]
tran 50n $tcheck_s 0 10n uic
let tt = time
let ck = v(ck)
let n = length(tt)
let last = -1
let before = -1
let i = 1
while i < n
  let j = i - 1
  if ck[j] < $half_s & ck[i] >= $half_s
    let before = last
    let last = tt[j] + (tt[i] - tt[j])*($half_s - ck[j])/(ck[i] - ck[j])
  end
  let i = i + 1
end
if before < 0
  echo "error: the ring gave fewer than two ck edges at the searched level"
  quit 1
end
let f_check = 1/(last - before)
let vctrl_lock = $lock_s + ln($frc_s/f_check)/$slope_s
echo "f_rc_hz = $frc_s"
echo "f_search_hz = $&f_check"
echo "vctrl_v = $&vctrl_lock"

* run every block at that level
* The record holds the start-up, two settling cycles and ten cycles of 1/(RC). A 2 ns step ceiling keeps the
* first attempt of each step across the snap of the phase generator converging, as in its own bench.
set lock_s = "$&vctrl_lock"
alter @vphen[pulse] = [ 0 $vdd_s 15u 5n 5n 1 2 ]
alter @vctrl[pulse] = [ $lock_s $lock_s 0 1n 1n 1 2 ]
save v(clk) i(vs_ref) i(vs_conv) i(vs_amp) i(vs_ring) i(vs_ph)
tran 50n $tstop_s 0 2n uic

* average over the last ten whole clock cycles
meas tran t_from when v(clk)=$half_s rise=1 from=100u
meas tran t_to when v(clk)=$half_s rise=11 from=100u
meas tran i_ref avg i(vs_ref) from=t_from to=t_to
meas tran i_conv avg i(vs_conv) from=t_from to=t_to
meas tran i_amp avg i(vs_amp) from=t_from to=t_to
meas tran i_ring avg i(vs_ring) from=t_from to=t_to
meas tran i_ph avg i(vs_ph) from=t_from to=t_to
let reference_na = -1e9*i_ref
let converter_na = -1e9*i_conv
let amplifier_na = -1e9*i_amp
let ring_na = -1e9*i_ring
let phases_na = -1e9*i_ph
let core_na = reference_na + converter_na + amplifier_na + ring_na + phases_na
let f_window = 10/(t_to - t_from)
echo "reference_na = $&reference_na"
echo "converter_na = $&converter_na"
echo "amplifier_na = $&amplifier_na"
echo "ring_na = $&ring_na"
echo "phases_na = $&phases_na"
echo "core_na = $&core_na"
echo "f_hz = $&f_window"
.endc

.end
