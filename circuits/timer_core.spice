* Wake-up timer analog core

.subckt timer_core vdd vss en preset vref vctrl ck p1 p2 clk ready

xreference vdd vss en vref s pbias iphase ready reference
xconverter vdd vss en s p1 p2 vsample converter
xamplifier vdd vss en preset pbias vref vsample vctrl amplifier
xring vdd vss en vctrl pbias ck ring
xphases vdd vss en iphase ck p1 p2 clk phases

* estimated wire loads
* A few fF on each long net until extraction replaces them. s is the switched node of the converter.
cw_s s vss 5f
cw_vref vref vss 3f
cw_vsample vsample vss 3f
cw_vctrl vctrl vss 5f
cw_pbias pbias vss 5f
cw_ck ck vss 3f
cw_p1 p1 vss 5f
cw_p2 p2 vss 5f
cw_clk clk vss 10f

.ends timer_core
