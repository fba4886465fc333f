* Wake-up timer with its wake logic

.subckt wake_timer vdd vss en period_sel3 period_sel2 period_sel1 period_sel0 width_sel3 width_sel2 width_sel1
+ width_sel0 wake

xcore vdd vss en preset vref vctrl ck p1 p2 clk ready timer_core
xlogic vdd vss clk en ready period_sel3 period_sel2 period_sel1 period_sel0 width_sel3 width_sel2 width_sel1
+ width_sel0 wake preset wake_logic

* estimated wire loads between the logic and the core
cw_preset preset vss 10f
cw_ready ready vss 5f

.ends wake_timer
