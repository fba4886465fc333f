Wake-up timer phase generator over the ring range

.include circuits/timer_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and enable
* The supply ramps from zero over 10 us and each run starts from that state (uic), with en rising at 15 us
* with a 5 ns edge through 1 kOhm. With en low the ring and the reference carry no bias, the operating point
* of their floating nodes did not converge at ss and 0 C, and ngspice fell back on a transient operating
* point. A 2 us ramp stopped on 'timestep too small' at node s.
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 15u 0 15.005u {vdd})
ren en_src en 1k

* blocks with their estimated wire loads
xref vdd 0 en vref s pbias iphase ready reference
xconv vdd 0 en s p1 p2 vsample converter
xring vdd 0 en vctrl pbias ck ring
xph vdd 0 en iphase ck p1 p2 clk phases
cw_ck ck 0 3f
cw_p1 p1 0 5f
cw_p2 p2 0 5f

* clock load of the wake logic
* The first counter stage toggles and the clock gate is held open, as in the synthesised logic.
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

* ring control through 100 kOhm, at vss for the floor and at vdd for the top (LEVEL)
vctl ctl 0 LEVEL
rctl ctl vctrl 100k
