Wake logic co-simulation hold-off

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/logic/wake_logic_cosim.spice

* Supply and 100 kHz clock
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10u 10n 10n 4.99u 10u)
rclk clk_source clk 1k

* Enable first, ready 3 us later
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
vready ready 0 pwl(0 0 5u 0 5.01u {vdd})

* Shortest period and width
vp3 period_sel3 0 0
vp2 period_sel2 0 0
vp1 period_sel1 0 0
vp0 period_sel0 0 0
vw3 width_sel3 0 0
vw2 width_sel2 0 0
vw1 width_sel1 0 0
vw0 width_sel0 0 0

xlogic vdd 0 clk en ready period_sel3 period_sel2 period_sel1 period_sel0
+ width_sel3 width_sel2 width_sel1 width_sel0 wake preset wake_logic

cwake wake 0 10f
cpreset preset 0 10f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
option seed=1

* Run past the first pulse
echo "running 5.3 ms of the hold-off"
tran 1u 5.3m 0 5u

* Measure the edges against ready
* Every result starts at -1, so a measurement that finds no edge fails its check.
let t_ready = -1
let t_preset = -1
let t_wake = -1
let t_wake_fall = -1
let clk_high = -1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_preset when v(preset)=0.6 fall=1
meas tran t_wake when v(wake)=0.6 rise=1
meas tran t_wake_fall when v(wake)=0.6 fall=1
meas tran clk_high max v(clk) from=100u to=200u

let cycles_wake = (t_wake - t_ready) / 10u
let cycles_preset = (t_preset - t_ready) / 10u
let cycles_pulse = (t_wake_fall - t_wake) / 10u
echo "wake rises $&cycles_wake cycles after ready"
echo "preset falls $&cycles_preset cycles after ready"
echo "first pulse lasts $&cycles_pulse cycles"

let failures = 0
if cycles_wake < 512 or cycles_wake > 520
  echo "FAIL  wake rise outside 512 to 520 cycles"
  let failures = failures + 1
else
  echo "pass  wake rise after the hold-off"
end
if cycles_preset < 0 or cycles_preset > 3
  echo "FAIL  preset does not fall within 3 cycles"
  let failures = failures + 1
else
  echo "pass  preset falls within 3 cycles"
end
if cycles_pulse < 0.9 or cycles_pulse > 1.1
  echo "FAIL  first pulse not one cycle long"
  let failures = failures + 1
else
  echo "pass  first pulse one cycle long"
end
if clk_high < 1.1
  echo "FAIL  clk does not reach the supply"
  let failures = failures + 1
else
  echo "pass  clk reaches the supply"
end
let passes = 4 - failures
echo "$&passes passed, $&failures failed"
if failures > 0
  quit 1
end
quit 0
.endc

.end
