* Switched-capacitor frequency-to-voltage converter

.subckt converter vdd vss en s p1 p2 vsample

* enable inverter, minimum devices for a static logic level
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* clear return
* The clear devices discharge into sink, which is high while enabled and falls only after enb has risen, and
* rises only after enb has fallen, so the clear devices never pass a high sink onto the nodes at enable.
* Minimum devices, because sink only carries the clear charge.
xsni sink enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xsnp sink enb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* node s reservoir, C_H = 0.3 C
xch s vss cap_cmim w=19.95u l=19.95u

* switched C of 2 pF
xc c vss timing_capacitor

* switches
* Minimum length gives the highest threshold of the lv NMOS, hence the lowest leakage at 70 C: a longer
* channel leaks some twenty times more there. Each switch is a stacked pair, which halves the leakage that
* takes charge from s while its phase is low, about 120 pA for one minimum device at ff and 70 C.
xs1a s p1 m1 vss sg13_lv_nmos w=0.15u l=0.13u
xs1b m1 p1 c vss sg13_lv_nmos w=0.15u l=0.13u
xs2a c p2 m2 vss sg13_lv_nmos w=0.15u l=0.13u
xs2b m2 p2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* ping-pong track and hold
* C_H1 of 1.2 pF and C_H2 of 0.32 pF keep C_H2 with the amplifier gate of about 60 fF at a third of C_H1.
* C_H2 is that large because the charge that xt2 injects when p2 falls, about 0.11 fC at typical and 0.14 fC
* at the fast corner, lowers the held vsample. Minimum switches inject the least.
xt1 s p1 h1 vss sg13_lv_nmos w=0.15u l=0.13u
xch1 h1 vss cap_cmim w=28.2u l=28.2u
xt2 h1 p2 vsample vss sg13_lv_nmos w=0.15u l=0.13u
xch2 vsample vss cap_cmim w=14.5u l=14.5u

* clear while disabled
* Once enabled, the gates sit at vss and sink at vdd, so each stacked pair sees its low node as source with
* the gate below it. Leakage then flows from sink into the node, about 7 pA at ff and 70 C, instead of
* 60 pA out of it into vss. vsample is cleared through h1, which sits near vsample once locked.
xcs1 s enb cs vss sg13_lv_nmos w=0.15u l=0.13u
xcs2 cs enb sink vss sg13_lv_nmos w=0.15u l=0.13u
xcc1 c enb cc vss sg13_lv_nmos w=0.15u l=0.13u
xcc2 cc enb sink vss sg13_lv_nmos w=0.15u l=0.13u
xch11 h1 enb ch vss sg13_lv_nmos w=0.15u l=0.13u
xch12 ch enb sink vss sg13_lv_nmos w=0.15u l=0.13u
xcva vsample enb cv vss sg13_lv_nmos w=0.15u l=0.13u
xcvb cv enb h1 vss sg13_lv_nmos w=0.15u l=0.13u

.ends converter

* Timing capacitor, one cap_cmim of 2 pF
.subckt timing_capacitor top bottom
xc top bottom cap_cmim w=36.45u l=36.45u
.ends timing_capacitor
