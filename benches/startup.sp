Wake-up timer reference start-up

.include circuits/timer_core.spice

* enable case
* en rises at 5 us with a 5 ns edge through 1 kOhm, the supply already up.
vsup_en vdd_en 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en_en 1k
vpr_en pr_en_src 0 {vdd}
rpr_en pr_en_src pr_en 10k
xen vdd_en 0 en_en pr_en vref_en vctrl_en ck_en p1_en p2_en clk_en ready_en timer_core
cclk_en clk_en 0 20f

* supply ramp case
* The supply rises from 0 V to vdd in 10 us, starting at 5 us, with en tied to it through 10 kOhm.
vsup_ramp vdd_ramp 0 pwl(0 0 5u 0 15u {vdd})
ren_ramp vdd_ramp en_ramp 10k
rpr_ramp vdd_ramp pr_ramp 10k
xramp vdd_ramp 0 en_ramp pr_ramp vref_ramp vctrl_ramp ck_ramp p1_ramp p2_ramp clk_ramp ready_ramp timer_core
cclk_ramp clk_ramp 0 20f

.control
set num_threads=1
save v(vdd_en) v(en_en) v(ready_en) v(vdd_ramp) v(en_ramp) v(ready_ramp)
save @n.xen.xreference.xm2a.nsg13_lv_nmos[ids] @n.xen.xreference.xm2b.nsg13_lv_nmos[ids] @n.xen.xreference.xm2c.nsg13_lv_nmos[ids] @n.xen.xreference.xm2d.nsg13_lv_nmos[ids] @n.xen.xreference.xm2e.nsg13_lv_nmos[ids] @n.xen.xreference.xm2f.nsg13_lv_nmos[ids] @n.xen.xreference.xm2g.nsg13_lv_nmos[ids] @n.xen.xreference.xm2h.nsg13_lv_nmos[ids]
save @n.xramp.xreference.xm2a.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2b.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2c.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2d.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2e.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2f.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2g.nsg13_lv_nmos[ids] @n.xramp.xreference.xm2h.nsg13_lv_nmos[ids]
save @n.xen.xreference.xsu.nsg13_lv_pmos[ids] @n.xen.xreference.xkdet.nsg13_lv_pmos[ids]
save @n.xramp.xreference.xsu.nsg13_lv_pmos[ids] @n.xramp.xreference.xkdet.nsg13_lv_pmos[ids]
* Record 400 us, long enough that a start through leakage alone shows as a late figure and not as none.
* A 10 ns step ceiling, because steps of up to 100 ns across the ring's edges stopped the run on 'timestep
* too small' at 121 us at typical and 170 us at slow.
tran 100n 400u 0 10n

set wr_singlescale
set wr_vecnames

* enable case table
let en = v(en_en)
let vdd = v(vdd_en)
let ir = @n.xen.xreference.xm2a.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2b.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2c.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2d.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2e.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2f.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2g.nsg13_lv_nmos[ids] + @n.xen.xreference.xm2h.nsg13_lv_nmos[ids]
let isu = @n.xen.xreference.xsu.nsg13_lv_pmos[ids] + @n.xen.xreference.xkdet.nsg13_lv_pmos[ids]
let ready = v(ready_en)
wrdata startup_en.dat en vdd ir isu ready

* supply ramp case table
let en = v(en_ramp)
let vdd = v(vdd_ramp)
let ir = @n.xramp.xreference.xm2a.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2b.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2c.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2d.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2e.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2f.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2g.nsg13_lv_nmos[ids] + @n.xramp.xreference.xm2h.nsg13_lv_nmos[ids]
let isu = @n.xramp.xreference.xsu.nsg13_lv_pmos[ids] + @n.xramp.xreference.xkdet.nsg13_lv_pmos[ids]
let ready = v(ready_ramp)
wrdata startup_ramp.dat en vdd ir isu ready
.endc

.end
