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

* charge tolerance
* With 0.1 fC and a 5 ns step ceiling the error estimate can shrink the steps inside the snap of the phase
* generator once it has begun.
.option chgtol=1e-16
