Loop model parameters of the ring

.include circuits/timer_core.spice

* ring with vctrl stepped
* vctrl comes through 10 kOhm in place of the amplifier: 300 us at vss for the floor, then eleven levels from
* 120 mV to 320 mV of 40 us each, then 40 us at vdd for the top. The amplifier loads pbias as in the ring bench.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_src en 1k
vctl vctrl_src 0 pwl(0 0 300u 0 300.1u 0.12 340u 0.12 340.1u 0.14 380u 0.14 380.1u 0.16 420u 0.16 420.1u 0.18
+ 460u 0.18 460.1u 0.20 500u 0.20 500.1u 0.22 540u 0.22 540.1u 0.24 580u 0.24 580.1u 0.26 620u 0.26 620.1u 0.28
+ 660u 0.28 660.1u 0.30 700u 0.30 700.1u 0.32 740u 0.32 740.1u {vdd})
rctl vctrl_src vctrl 10k
xref vdd 0 en vref s pbias iphase ready reference
xring vdd 0 en vctrl pbias ck ring
xamp vdd 0 en 0 pbias vref vref vamp amplifier
vamp vamp 0 0.2
vs s 0 0.07

* load on ck
* The gates of the phase generator's sharpening stage, as in the ring bench, and iphase into a unit diode.
cw_ck ck 0 3f
xckp sc ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xckn sc ck 0 0 sg13_lv_nmos w=0.3u l=0.13u
xiph iphase iphase 0 0 sg13_lv_nmos w=0.3u l=2u

.control
set num_threads=1
save v(ck) v(vctrl) v(vdd)
* A 20 ns step ceiling moved the frequencies by under 0.5% against 5 ns at typical, for a tenth of the time.
tran 20n 780u 0 20n
set wr_singlescale
set wr_vecnames
let ck = v(ck)
wrdata ring.dat ck
.endc

.end
