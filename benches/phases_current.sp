Wake-up timer phase generator current

.include circuits/timer_core.spice
.include build/logic/wake_logic_cosim.spice

* The phase generator has a supply of its own so that its current is read alone. The ring, reference and
* converter are its real neighbours, and the clock drives the clock inputs of the wake logic.
vsup vdd 0 {vdd}
vph vdd_ph 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 1k
xref vdd 0 en vref s itail ifloor iphase ready reference
xconv vdd 0 en s p1 p2 vsample converter
xring vdd 0 en vctrl ifloor ck ring
xph vdd_ph 0 en iphase ck p1 p2 clk phases
xlogic vdd 0 clk en ready 0 0 0 0 0 0 0 0 wake preset wake_logic
cw_clk clk 0 10f

* ring held near lock by a fixed control voltage
vctrl vctrl_src 0 0.17
rctrl vctrl_src vctrl 100k

.control
set num_threads=1
save v(clk) v(vdd) i(vph)
tran 50n 300u
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let clk = v(clk)
let idd = -i(vph)
wrdata current.dat vdd clk idd
.endc

.end
