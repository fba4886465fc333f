Wake-up timer supply shift of the locked frequency

.include circuits/timer_core.spice
.include circuits/wake_timer.spice
.include build/logic/wake_logic_cosim.spice

* supply steps
* Locked at 1.2 V, then ramped to 1.08 V at 1.0 ms and to 1.32 V at 1.6 ms, 20 us each ramp, with 600 us
* to re-lock after each step.
vsup vdd 0 pwl(0 1.2 1.0m 1.2 1.02m 1.08 1.6m 1.08 1.62m 1.32 2.2m 1.32)
ven en_src 0 pwl(0 0 5u 0 5.005u 1.2)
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

* charge tolerance of the lock bench
.option chgtol=1e-16
