* Non-overlapping phase generator

.subckt phases vdd vss en iphase ck p1 p2 clk

* enable inverter, minimum devices for a static logic level
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* starving bias, unit 2/2 PMOS and 1/2 NMOS as in the ring
xbp iphase iphase vdd vdd sg13_lv_pmos w=2u l=2u
xbp2 vbn iphase vdd vdd sg13_lv_pmos w=2u l=2u
xbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u


* starved input inverter on the ring node
xi0t t0 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xi0p a ck t0 vdd sg13_lv_pmos w=0.3u l=0.13u
xi0n a ck b0 vss sg13_lv_nmos w=0.3u l=0.13u
xi0b b0 vbn vss vss sg13_lv_nmos w=1u l=2u
xi0e a enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* sharpening stage with a starved keeper
* xr1 is starved at ten units, so b slews ten times faster than a. The keeper on a is starved at a third of a
* unit and flips with b, which gives the input hysteresis so that the slow ramp on a crosses the threshold once.
* A capacitive kick from c onto a snapped faster but stopped the transient solver at the snap.
xr1t tr1 iphase vdd vdd sg13_lv_pmos w=20u l=2u
xr1p b a tr1 vdd sg13_lv_pmos w=0.3u l=0.13u
xr1n b a br1 vss sg13_lv_nmos w=0.3u l=0.13u
xr1b br1 vbn vss vss sg13_lv_nmos w=10u l=2u
xkt tk iphase vdd vdd sg13_lv_pmos w=0.6u l=2u
xkp a b tk vdd sg13_lv_pmos w=0.15u l=0.13u
xkn a b bk vss sg13_lv_nmos w=0.15u l=0.13u
xkb bk vbn vss vss sg13_lv_nmos w=0.3u l=2u

* second stage, long devices to limit its crowbar current on the b ramp
xr2p c b vdd vdd sg13_lv_pmos w=0.15u l=2u
xr2n c b vss vss sg13_lv_nmos w=0.15u l=2u

* clock driver into the standard cells
* Minimum devices give edges near 0.5 ns into the 18 fF of clock pins, inside the 2.5 ns table range.
xd1p cb c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd1n cb c vss vss sg13_lv_nmos w=0.15u l=0.13u
xd2p clk cb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd2n clk cb vss vss sg13_lv_nmos w=0.15u l=0.13u

* starved inverse of a for the latch
xi1t t1 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xi1p ab a t1 vdd sg13_lv_pmos w=0.3u l=0.13u
xi1n ab a b1 vss sg13_lv_nmos w=0.3u l=0.13u
xi1b b1 vbn vss vss sg13_lv_nmos w=1u l=2u

* NOR latch, starved with unit devices like every gate on a ramp
* n1 = NOR(ab, p2), n2 = NOR(a, p1)
xn1t tn1 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xn1pa mn1 ab tn1 vdd sg13_lv_pmos w=0.3u l=0.13u
xn1pb n1 p2 mn1 vdd sg13_lv_pmos w=0.3u l=0.13u
xn1na n1 ab bn1 vss sg13_lv_nmos w=0.3u l=0.13u
xn1nb n1 p2 bn1 vss sg13_lv_nmos w=0.3u l=0.13u
xn1b bn1 vbn vss vss sg13_lv_nmos w=1u l=2u
xn2t tn2 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xn2pa mn2 a tn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xn2pb n2 p1 mn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xn2na n2 a bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xn2nb n2 p1 bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xn2b bn2 vbn vss vss sg13_lv_nmos w=1u l=2u

* phase drivers, two starved inverters each
* They form the feedback delay of the latch, which sets the non-overlap gap.
xa1t ta1 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xa1p m1 n1 ta1 vdd sg13_lv_pmos w=0.3u l=0.13u
xa1n m1 n1 ba1 vss sg13_lv_nmos w=0.3u l=0.13u
xa1b ba1 vbn vss vss sg13_lv_nmos w=1u l=2u
xa2t ta2 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xa2p p1 m1 ta2 vdd sg13_lv_pmos w=0.3u l=0.13u
xa2n p1 m1 ba2 vss sg13_lv_nmos w=0.3u l=0.13u
xa2b ba2 vbn vss vss sg13_lv_nmos w=1u l=2u
xb1t tb1 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xb1p m2 n2 tb1 vdd sg13_lv_pmos w=0.3u l=0.13u
xb1n m2 n2 bb1 vss sg13_lv_nmos w=0.3u l=0.13u
xb1b bb1 vbn vss vss sg13_lv_nmos w=1u l=2u
xb2t tb2 iphase vdd vdd sg13_lv_pmos w=2u l=2u
xb2p p2 m2 tb2 vdd sg13_lv_pmos w=0.3u l=0.13u
xb2n p2 m2 bb2 vss sg13_lv_nmos w=0.3u l=0.13u
xb2b bb2 vbn vss vss sg13_lv_nmos w=1u l=2u

* hold both phases low while disabled
xp1e p1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2e p2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends phases
