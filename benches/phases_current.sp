Wake-up timer phase generator current

.include circuits/timer_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The phase generator has a supply of its own so that its current is read alone. The ring, reference and
* converter are its real neighbours. The clock drives the two cells that sit on clk in the synthesised wake
* logic, the first counter stage (toggling) and the clock gate (held open).
vsup vdd 0 {vdd}
vph vdd_ph 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 1k
xref vdd 0 en vref s pbias iphase ready reference
xconv vdd 0 en s p1 p2 vsample converter
xring vdd 0 en vctrl pbias ck ring
xph vdd_ph 0 en iphase ck p1 p2 clk phases
cw_ck ck 0 3f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
xcount q qn clk qn run vdd 0 sg13g2_dfrbp_1
xgate gclk clk run vdd 0 sg13g2_lgcp_1
* Their reset and gate pins come from registers of the running logic, not from ready, so a source of
* their own holds them high. Tied to ready, their pin charge kicked the reference's ready inverter at
* each clock edge and the transient stopped on 'timestep too small' at a reference node.
vrun run 0 {vdd}
cw_clk clk 0 10f
cw_q q 0 2f
cw_qn qn 0 2f
cw_gclk gclk 0 5f

* ring held near lock by a fixed control voltage
* 0.22 V runs the ring near 100 kHz at the typical corner (99 kHz in a run of this deck with a split supply).
vctrl vctrl_src 0 0.22
rctrl vctrl_src vctrl 100k

.control
set num_threads=1
save v(clk) v(vdd) i(vph)
* A 5 ns step ceiling resolves the clock edges into the cells. With a 50 ns ceiling, trapezoidal
* integration rings on the cell nodes every step and stops at the first fast clock edge.
tran 50n 300u 0 5n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let clk = v(clk)
let idd = -i(vph)
wrdata current.dat vdd clk idd
.endc

.end
