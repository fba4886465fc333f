* Current-starved 13-stage ring oscillator

.subckt ring vdd vss en vctrl pbias ck

* floor source
* Three units of the reference mirror in series give a twelfth of the R-branch current, which runs the ring
* at 0.13 to 0.17 of the locked frequency with vctrl at vss. Long lv NMOS devices conduct near zero gate voltage
* at ff and 70 C, so no NMOS mirror sets a current that the floor or top depends on.
xfl1 fs1 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xfl2 fs2 pbias fs1 vdd sg13_lv_pmos w=1u l=32u
xfl3 vbn pbias fs2 vdd sg13_lv_pmos w=1u l=32u

* control path
* The control device pulls from a small PMOS diode, and a copy of five times its width feeds the starving diode.
* One unit of the reference mirror feeds the diode and five feed the copy, so however hard vctrl drives, the
* copy stops at five quarters of the R-branch current. That bounds the top frequency at 2.0 to 2.4 times the
* locked frequency on the schematic and at 1.55 to 1.9 times on the drawn ring.
xlim1 w1 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xlim2 w3 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xlim3 w3 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xlim4 w3 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xlim5 w3 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xlim6 w3 pbias vdd vdd sg13_lv_pmos w=1u l=32u
xpc pc pc w1 vdd sg13_lv_pmos w=0.5u l=2u
xcp1 vbn pc w3 vdd sg13_lv_pmos w=0.5u l=2u
xcp2 vbn pc w3 vdd sg13_lv_pmos w=0.5u l=2u
xcp3 vbn pc w3 vdd sg13_lv_pmos w=0.5u l=2u
xcp4 vbn pc w3 vdd sg13_lv_pmos w=0.5u l=2u
xcp5 vbn pc w3 vdd sg13_lv_pmos w=0.5u l=2u

* control device
* Eight 0.5 um by 20 um units in series, the density of the amplifier's load units, at about half the load's
* current when locked. vctrl then settles within 15 mV of the load diode voltage of the amplifier at every
* corner, where its systematic offset is smallest, although the threshold of the lv NMOS moves by 0.2 V over
* the corners. The small gate area keeps the gate current drawn from vctrl near 50 pA at 70 C.
xctl1 pc vctrl c1 vss sg13_lv_nmos w=0.5u l=20u
xctl2 c1 vctrl c2 vss sg13_lv_nmos w=0.5u l=20u
xctl3 c2 vctrl c3 vss sg13_lv_nmos w=0.5u l=20u
xctl4 c3 vctrl c4 vss sg13_lv_nmos w=0.5u l=20u
xctl5 c4 vctrl c5 vss sg13_lv_nmos w=0.5u l=20u
xctl6 c5 vctrl c6 vss sg13_lv_nmos w=0.5u l=20u
xctl7 c6 vctrl c7 vss sg13_lv_nmos w=0.5u l=20u
xctl8 c7 vctrl vss vss sg13_lv_nmos w=0.5u l=20u

* NMOS starving diode
* Two units in series, so every starving device carries twice the diode current and the bias branches
* draw half as much.
xbn1 vbn vbn bn vss sg13_lv_nmos w=0.3u l=2u
xbn2 bn vbn vss vss sg13_lv_nmos w=0.3u l=2u

* PMOS starving diode
* Two units in series on a copy of the NMOS diode current, so every PMOS starving device carries twice it too.
xbr1 rb vbn br vss sg13_lv_nmos w=0.3u l=2u
xbr2 br vbn vss vss sg13_lv_nmos w=0.3u l=2u
xbp1 rb rb pb vdd sg13_lv_pmos w=0.5u l=2u
xbp2 pb rb vdd vdd sg13_lv_pmos w=0.5u l=2u

* stages
* Each node carries a 10.6 fF cap_cmim, about four fifths of its schematic capacitance, so that the ring's
* frequency per unit of current follows the corner of C as the locked frequency does. The drawn node wiring
* adds 2.9 fF (7.6 fF on ck), and the extracted ring runs at 0.77 to 0.81 of the schematic frequency.
* The top ratio moves by a factor of 1.2 from fast to slow, so a drawn ring slower than about 0.76 of the
* schematic would leave the 1.5 to 2.5 window on one side or the other.
* stage 1, NAND with en, which stops the ring with n1 high
xs1p1 t1 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs1pa n1 ck t1 vdd sg13_lv_pmos w=0.3u l=0.13u
xs1pb n1 en t1 vdd sg13_lv_pmos w=0.3u l=0.13u
xs1na n1 ck u1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1nb u1 en b1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1n1 b1 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs1c n1 vss cap_cmim w=2.6u l=2.6u

* stage 2
xs2p1 t2 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs2p n2 n1 t2 vdd sg13_lv_pmos w=0.3u l=0.13u
xs2n n2 n1 b2 vss sg13_lv_nmos w=0.3u l=0.13u
xs2n1 b2 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs2c n2 vss cap_cmim w=2.6u l=2.6u

* stage 3
xs3p1 t3 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs3p n3 n2 t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xs3n n3 n2 b3 vss sg13_lv_nmos w=0.3u l=0.13u
xs3n1 b3 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs3c n3 vss cap_cmim w=2.6u l=2.6u

* stage 4
xs4p1 t4 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs4p n4 n3 t4 vdd sg13_lv_pmos w=0.3u l=0.13u
xs4n n4 n3 b4 vss sg13_lv_nmos w=0.3u l=0.13u
xs4n1 b4 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs4c n4 vss cap_cmim w=2.6u l=2.6u

* stage 5
xs5p1 t5 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs5p n5 n4 t5 vdd sg13_lv_pmos w=0.3u l=0.13u
xs5n n5 n4 b5 vss sg13_lv_nmos w=0.3u l=0.13u
xs5n1 b5 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs5c n5 vss cap_cmim w=2.6u l=2.6u

* stage 6
xs6p1 t6 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs6p n6 n5 t6 vdd sg13_lv_pmos w=0.3u l=0.13u
xs6n n6 n5 b6 vss sg13_lv_nmos w=0.3u l=0.13u
xs6n1 b6 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs6c n6 vss cap_cmim w=2.6u l=2.6u

* stage 7
xs7p1 t7 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs7p n7 n6 t7 vdd sg13_lv_pmos w=0.3u l=0.13u
xs7n n7 n6 b7 vss sg13_lv_nmos w=0.3u l=0.13u
xs7n1 b7 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs7c n7 vss cap_cmim w=2.6u l=2.6u

* stage 8
xs8p1 t8 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs8p n8 n7 t8 vdd sg13_lv_pmos w=0.3u l=0.13u
xs8n n8 n7 b8 vss sg13_lv_nmos w=0.3u l=0.13u
xs8n1 b8 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs8c n8 vss cap_cmim w=2.6u l=2.6u

* stage 9
xs9p1 t9 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs9p n9 n8 t9 vdd sg13_lv_pmos w=0.3u l=0.13u
xs9n n9 n8 b9 vss sg13_lv_nmos w=0.3u l=0.13u
xs9n1 b9 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs9c n9 vss cap_cmim w=2.6u l=2.6u

* stage 10
xs10p1 t10 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs10p n10 n9 t10 vdd sg13_lv_pmos w=0.3u l=0.13u
xs10n n10 n9 b10 vss sg13_lv_nmos w=0.3u l=0.13u
xs10n1 b10 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs10c n10 vss cap_cmim w=2.6u l=2.6u

* stage 11
xs11p1 t11 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs11p n11 n10 t11 vdd sg13_lv_pmos w=0.3u l=0.13u
xs11n n11 n10 b11 vss sg13_lv_nmos w=0.3u l=0.13u
xs11n1 b11 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs11c n11 vss cap_cmim w=2.6u l=2.6u

* stage 12
xs12p1 t12 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs12p n12 n11 t12 vdd sg13_lv_pmos w=0.3u l=0.13u
xs12n n12 n11 b12 vss sg13_lv_nmos w=0.3u l=0.13u
xs12n1 b12 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs12c n12 vss cap_cmim w=2.6u l=2.6u

* stage 13
xs13p1 t13 rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xs13p ck n12 t13 vdd sg13_lv_pmos w=0.3u l=0.13u
xs13n ck n12 b13 vss sg13_lv_nmos w=0.3u l=0.13u
xs13n1 b13 vbn vss vss sg13_lv_nmos w=0.3u l=2u
xs13c ck vss cap_cmim w=2.6u l=2.6u

.ends ring
