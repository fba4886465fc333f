* Current-starved 13-stage ring oscillator

.subckt ring vdd vss en vctrl ifloor ck

* PMOS bias diode, the 2/2 unit of every PMOS starving device
* The reference sinks the floor current from this node and xctl adds the loop's share, so the ring runs at its
* floor frequency as soon as the reference is up.
xbp ifloor ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xctl ifloor vctrl vss vss sg13_lv_nmos w=1u l=0.13u

* NMOS bias diode fed by a PMOS copy, the 1/2 unit of every NMOS starving device
xbp2 vbn ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 1, NAND with en
* Each stage pairs unit starving devices with minimum inverter devices, so the node capacitance and with it the
* current per hertz stay small.
* The ring stops with n1 high while en is low.
xs1p1 t1 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs1pa n1 ck t1 vdd sg13_lv_pmos w=0.3u l=0.13u
xs1pb n1 en t1 vdd sg13_lv_pmos w=0.3u l=0.13u
xs1na n1 ck u1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1nb u1 en b1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1n1 b1 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 2
xs2p1 t2 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs2p n2 n1 t2 vdd sg13_lv_pmos w=0.3u l=0.13u
xs2n n2 n1 b2 vss sg13_lv_nmos w=0.3u l=0.13u
xs2n1 b2 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 3
xs3p1 t3 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs3p n3 n2 t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xs3n n3 n2 b3 vss sg13_lv_nmos w=0.3u l=0.13u
xs3n1 b3 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 4
xs4p1 t4 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs4p n4 n3 t4 vdd sg13_lv_pmos w=0.3u l=0.13u
xs4n n4 n3 b4 vss sg13_lv_nmos w=0.3u l=0.13u
xs4n1 b4 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 5
xs5p1 t5 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs5p n5 n4 t5 vdd sg13_lv_pmos w=0.3u l=0.13u
xs5n n5 n4 b5 vss sg13_lv_nmos w=0.3u l=0.13u
xs5n1 b5 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 6
xs6p1 t6 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs6p n6 n5 t6 vdd sg13_lv_pmos w=0.3u l=0.13u
xs6n n6 n5 b6 vss sg13_lv_nmos w=0.3u l=0.13u
xs6n1 b6 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 7
xs7p1 t7 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs7p n7 n6 t7 vdd sg13_lv_pmos w=0.3u l=0.13u
xs7n n7 n6 b7 vss sg13_lv_nmos w=0.3u l=0.13u
xs7n1 b7 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 8
xs8p1 t8 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs8p n8 n7 t8 vdd sg13_lv_pmos w=0.3u l=0.13u
xs8n n8 n7 b8 vss sg13_lv_nmos w=0.3u l=0.13u
xs8n1 b8 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 9
xs9p1 t9 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs9p n9 n8 t9 vdd sg13_lv_pmos w=0.3u l=0.13u
xs9n n9 n8 b9 vss sg13_lv_nmos w=0.3u l=0.13u
xs9n1 b9 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 10
xs10p1 t10 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs10p n10 n9 t10 vdd sg13_lv_pmos w=0.3u l=0.13u
xs10n n10 n9 b10 vss sg13_lv_nmos w=0.3u l=0.13u
xs10n1 b10 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 11
xs11p1 t11 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs11p n11 n10 t11 vdd sg13_lv_pmos w=0.3u l=0.13u
xs11n n11 n10 b11 vss sg13_lv_nmos w=0.3u l=0.13u
xs11n1 b11 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 12
xs12p1 t12 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs12p n12 n11 t12 vdd sg13_lv_pmos w=0.3u l=0.13u
xs12n n12 n11 b12 vss sg13_lv_nmos w=0.3u l=0.13u
xs12n1 b12 vbn vss vss sg13_lv_nmos w=1u l=2u

* stage 13
xs13p1 t13 ifloor vdd vdd sg13_lv_pmos w=2u l=2u
xs13p ck n12 t13 vdd sg13_lv_pmos w=0.3u l=0.13u
xs13n ck n12 b13 vss sg13_lv_nmos w=0.3u l=0.13u
xs13n1 b13 vbn vss vss sg13_lv_nmos w=1u l=2u

.ends ring
