* Switched-capacitor frequency-to-voltage converter

.subckt converter vdd vss en s p1 p2 vsample

* enable inverter, minimum devices for a static logic level
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* node s reservoir, C_H = 0.3 C
xch s vss cap_cmim w=19.95u l=19.95u

* switched C of 2 pF
xc c vss timing_capacitor

* switches
* Minimum length gives the highest threshold of the lv NMOS, hence the lowest leakage at 70 C.
xs1 s p1 c vss sg13_lv_nmos w=0.15u l=0.13u
xs2 c p2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* ping-pong track and hold
* C_H2 of 0.14 pF and the amplifier gate of about 60 fF stay at a third of C_H1. C_H2 is as large as that
* allows, because the charge that xt2 injects when p2 falls lowers vsample by about 1 mV.
xt1 s p1 h1 vss sg13_lv_nmos w=0.15u l=0.13u
xch1 h1 vss cap_cmim w=19.95u l=19.95u
xt2 h1 p2 vsample vss sg13_lv_nmos w=0.15u l=0.13u
xch2 vsample vss cap_cmim w=9.5u l=9.5u

* clear while disabled
* Stacked pairs cut the leakage from s and the hold nodes once enabled. vsample is cleared through h1, which
* sits near vsample once locked, so that no switch holds vsample against vss.
xcs1 s enb cs vss sg13_lv_nmos w=0.15u l=0.13u
xcs2 cs enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcc1 c enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xch11 h1 enb ch vss sg13_lv_nmos w=0.15u l=0.13u
xch12 ch enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcva vsample enb cv vss sg13_lv_nmos w=0.15u l=0.13u
xcvb cv enb h1 vss sg13_lv_nmos w=0.15u l=0.13u

.ends converter

* Timing capacitor, one cap_cmim of 2 pF
.subckt timing_capacitor top bottom
xc top bottom cap_cmim w=36.45u l=36.45u
.ends timing_capacitor
