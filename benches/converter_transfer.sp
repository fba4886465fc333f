Converter transfer from input current to vsample, and capacitance of node s

.include circuits/converter.spice

* converter at 100 kHz with 16 nA into s
* The phases come from sources with 20 ns edges through 1 kOhm and a 200 ns gap, as in the locked loop.
* The mirror output that feeds s is a current source. At 16 nA, vsample settles near 80 mV.
.param fclk=100k per={1/fclk} gap=200n edge=20n start=3u iin=16n
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 {2u+edge} {vdd})
ren en_src en 10k
vp1 p1_src 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-gap-edge} {per})
vp2 p2_src 0 pulse(0 {vdd} {start+per/2} {edge} {edge} {per/2-gap-edge} {per})
rp1 p1_src p1 1k
rp2 p2_src p2 1k
iin vdd s {iin}
xconv vdd 0 en s p1 p2 vsample converter

* node s of a second converter, ramped with every switch open
* The ramp of 0.1 V in 1 us up and 1 us down comes through 100 Ohm, so half the difference of the source
* currents on the two slopes is 1e5 times the capacitance of the node, and the leakage cancels. Copies of C
* and C_H take the same ramp.
vramp ramp 0 pwl(0 0 1u 0 2u 0.1 3u 0)
vms ramp ms 0
vmch ramp mch 0
vmc ramp mc 0
rs ms s_probe 100
rch mch ch_copy 100
rc mc c_copy 100
ren_probe vdd en_probe 10k
xprobe vdd 0 en_probe s_probe 0 0 vsample_probe converter
xch ch_copy 0 cap_cmim w=19.95u l=19.95u
xc c_copy 0 cap_cmim w=36.45u l=36.45u

.control
set num_threads=1
save v(vsample) i(vms) i(vmch) i(vmc)
tran 10n 303u

* capacitances from the ramp currents
meas tran is_up avg i(vms) from=1.3u to=1.9u
meas tran is_down avg i(vms) from=2.1u to=2.7u
meas tran ich_up avg i(vmch) from=1.3u to=1.9u
meas tran ich_down avg i(vmch) from=2.1u to=2.7u
meas tran ic_up avg i(vmc) from=1.3u to=1.9u
meas tran ic_down avg i(vmc) from=2.1u to=2.7u
let c_f = (ic_up - ic_down)/2e5
let c_pf = c_f*1e12
let s_extra_f = (is_up - is_down - ich_up + ich_down)/2e5
let s_extra_ff = s_extra_f*1e15
let s_extra_pct = 100*s_extra_f/c_f

* vsample in the last hold against I/(f C)
meas tran vsample_v find v(vsample) at=295.5u
let vend_v = 16e-9/(1e5*c_f)
let transfer_error_pct = 100*(vsample_v/vend_v - 1)
let vsample_mv = 1000*vsample_v
let vend_mv = 1000*vend_v
echo "c_pf = $&c_pf"
echo "vend_mv = $&vend_mv"
echo "vsample_mv = $&vsample_mv"
echo "transfer_error_pct = $&transfer_error_pct"
echo "s_extra_ff = $&s_extra_ff"
echo "s_extra_pct = $&s_extra_pct"
.endc

.end
