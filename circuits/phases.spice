* Non-overlapping phase generator
* The ring node ck is sharpened by a starved inverter and one regenerative stage into a clock with fast edges.
* A cross-coupled NOR latch of p1 and p2 follows it. Each phase falls at once on its clock edge, and rises only
* through a starved pull-up once the other phase is low, so the non-overlap gap is the time the starved current
* takes to lift the phase node. Every gate whose input ramps slowly is starved from iphase.

.subckt phases vdd vss en iphase ck p1 p2 clk

* enable inverter
* Minimum devices: en is a static level.
xeni enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* starving bias
* iphase, one unit of the reference current, feeds the NMOS unit diode xbn. A copy of two NMOS units in series
* (half a unit) feeds a PMOS diode of two PMOS units in series, so that one PMOS unit on rb carries one unit.
* Fractions come from whole units in series, since a narrow NMOS copies up to twice its share at ff and 70 C.
xbn iphase iphase vss vss sg13_lv_nmos w=0.3u l=2u
xbr1 rb iphase br vss sg13_lv_nmos w=0.3u l=2u
xbr2 br iphase vss vss sg13_lv_nmos w=0.3u l=2u
xbp1 rb rb pb vdd sg13_lv_pmos w=0.5u l=2u
xbp2 pb rb vdd vdd sg13_lv_pmos w=0.5u l=2u

* sharpening stage
* The ring node ramps over about 1 us. Twelve units on each side give sc an edge some ten times faster than ck,
* and limit the crowbar current while ck crosses the threshold. Twelve is near the least sum of this stage's
* crowbar and that of the regenerative stage, which grows as sc slows.
xsp sc ck ts vdd sg13_lv_pmos w=0.3u l=0.13u
xsn sc ck us vss sg13_lv_nmos w=0.3u l=0.13u
xts1 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts2 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts3 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts4 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts5 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts6 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts7 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts8 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts9 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts10 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts11 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts12 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xus1 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus2 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus3 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus4 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus5 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus6 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus7 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus8 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus9 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus10 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus11 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus12 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
* While en is low the bias is off and sc would float; this pull-up holds sc high, so clk stays low.
xse sc en vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* regenerative stage
* Narrow and 3 um long: its crowbar current while sc ramps stays under a few hundred nA for a few tens of ns,
* and it still drives the small gates of the clock driver in a few ns.
xrp sd sc vdd vdd sg13_lv_pmos w=0.15u l=3u
xrn sd sc vss vss sg13_lv_nmos w=0.15u l=3u

* clock driver
* Minimum inverters: cb drives the latch and the clock inverter, clk the clock pins of the wake logic (about
* 20 fF) with edges near 1 ns. The PMOS is twice as wide for equal edges.
xcbp cb sd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcbn cb sd vss vss sg13_lv_nmos w=0.15u l=0.13u
xclp clk cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcln clk cb vss vss sg13_lv_nmos w=0.3u l=0.13u

* phase latch, p1 = nor(clk, p2, enb)
* The pull-downs are minimum devices, so p1 falls within ns of the clock edge. The pull-up is a stack of
* minimum devices ending in three parallel strings of two PMOS units: one and a half units lift p1 slowly
* once p2 is low, which gives a gap of some 50 ns at ff and 70 C and some 100 ns at typical, while p1 still
* reaches vdd/2 within a sixth of the ring's top period.
xq1pe q1m1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq1pa q1m2 clk q1m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xq1pb q1m3 p2 q1m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xq1s1a q1t1 rb q1m3 vdd sg13_lv_pmos w=0.5u l=2u
xq1s1b p1 rb q1t1 vdd sg13_lv_pmos w=0.5u l=2u
xq1s2a q1t2 rb q1m3 vdd sg13_lv_pmos w=0.5u l=2u
xq1s2b p1 rb q1t2 vdd sg13_lv_pmos w=0.5u l=2u
xq1s3a q1t3 rb q1m3 vdd sg13_lv_pmos w=0.5u l=2u
xq1s3b p1 rb q1t3 vdd sg13_lv_pmos w=0.5u l=2u
xq1na p1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u
xq1nb p1 p2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xq1nc p1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* phase latch, p2 = nor(cb, p1, enb), sized as p1
xq2pe q2m1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq2pa q2m2 cb q2m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xq2pb q2m3 p1 q2m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xq2s1a q2t1 rb q2m3 vdd sg13_lv_pmos w=0.5u l=2u
xq2s1b p2 rb q2t1 vdd sg13_lv_pmos w=0.5u l=2u
xq2s2a q2t2 rb q2m3 vdd sg13_lv_pmos w=0.5u l=2u
xq2s2b p2 rb q2t2 vdd sg13_lv_pmos w=0.5u l=2u
xq2s3a q2t3 rb q2m3 vdd sg13_lv_pmos w=0.5u l=2u
xq2s3b p2 rb q2t3 vdd sg13_lv_pmos w=0.5u l=2u
xq2na p2 cb vss vss sg13_lv_nmos w=0.15u l=0.13u
xq2nb p2 p1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xq2nc p2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends phases
