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
