Wake-up timer phase generator current

.include circuits/timer_core.spice

* The phase generator has a supply of its own so that its current is read alone. The ring, reference and
* converter are its real neighbours. The clock drives the cells that sit on clk in the synthesised wake logic,
* three sg13g2_dfrbpq_1 and two sg13g2_lgcp_1, with their data inputs held.
vsup vdd 0 {vdd}
vph vdd_ph 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 1k
xref vdd 0 en vref s itail ifloor iphase ready reference
xconv vdd 0 en s p1 p2 vsample converter
xring vdd 0 en vctrl ifloor ck ring
xph vdd_ph 0 en iphase ck p1 p2 clk phases
xload0 q0 clk 0 vdd vdd 0 sg13g2_dfrbpq_1
xload1 q1 clk 0 vdd vdd 0 sg13g2_dfrbpq_1
xload2 q2 clk 0 vdd vdd 0 sg13g2_dfrbpq_1
xload3 g3 clk 0 vdd 0 sg13g2_lgcp_1
xload4 g4 clk 0 vdd 0 sg13g2_lgcp_1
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
