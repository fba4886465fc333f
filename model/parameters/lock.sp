Loop model agreement lock of the analog core

.include circuits/timer_core.spice

* supply and enable
* en rises at 5 us with a 5 ns edge through 1 kOhm, as in the lock bench.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 1k

* core with the loads of the wake logic
* preset falls where the wake logic releases it in the model's own lock (RELEASE, which the agreement bench
* replaces with that time), through the 1 kOhm output of the logic, and clk carries the Liberty capacitance
* of the logic's clock pins. The co-simulated logic is left out, so the run compares the loop alone.
xcore vdd 0 en preset vref vctrl ck p1 p2 clk ready timer_core
vpre preset_src 0 pwl(0 {vdd} RELEASE {vdd} RELEASE_END 0)
rpre preset_src preset 1k
cw_preset preset 0 10f
cw_ready ready 0 5f
cclk clk 0 7.735f

* charge tolerance of the lock bench
.option chgtol=1e-16
