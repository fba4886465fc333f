* Non-overlapping phase generator
* The ring node ck is sharpened into a clock with fast edges, and a cross-coupled NOR latch of p1 and p2
* follows it. Each phase falls at once on its clock edge, and rises only through a starved pull-up once the
* other phase is low, so the non-overlap gap is the time the starved current takes to lift the phase node.

.subckt phases vdd vss en iphase ck p1 p2 clk

* enable inverter
* en is a static level. PMOS devices that need no speed and are off for long are 0.5 um long here and below,
* since a minimum lv PMOS leaks 0.4 nA at ff and 70 C and a 0.5 um long one 0.07 nA.
xeni enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* starving bias
* iphase, one unit of the reference current, feeds the NMOS unit diode xbn. A copy of two NMOS units in series
* (half a unit) feeds a PMOS diode of two PMOS units in series, so that one PMOS unit on rb carries one unit.
* A quarter unit would save 2 nA at ff and 70 C, but rb then took 25 us at ss and 0 C to settle on the gates
* of its units after enable, and the phases did not rise until it had.
* Fractions come from whole units in series, since a narrow NMOS copies up to twice its share at ff and 70 C.
xbn iphase iphase vss vss sg13_lv_nmos w=0.3u l=2u
xbr1 rb iphase br vss sg13_lv_nmos w=0.3u l=2u
xbr2 br iphase vss vss sg13_lv_nmos w=0.3u l=2u
xbp1 rb rb pb vdd sg13_lv_pmos w=0.5u l=2u
xbp2 pb rb vdd vdd sg13_lv_pmos w=0.5u l=2u

* sharpening stage
* Two units on each side only move sc off its rail near the end of each ck ramp, and the snap below completes
* the edge. The stage draws its two units while ck crosses, so more units cost current and buy no speed.
* The input devices are narrow for their leakage, as they pass only the units' current.
xsp sc ck ts vdd sg13_lv_pmos w=0.15u l=0.5u
xsn sc ck us vss sg13_lv_nmos w=0.15u l=0.13u
xts1 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xts2 ts rb vdd vdd sg13_lv_pmos w=0.5u l=2u
xus1 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
xus2 us iphase vss vss sg13_lv_nmos w=0.3u l=2u
* While en is low the bias is off and sc would float; this pull-up holds sc high, so clk stays low.
xse sc en vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* regenerative stage
* Small devices, since sc snaps from rail to rail and the stage sees no slow edge.
xrp sd sc vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xrn sd sc vss vss sg13_lv_nmos w=0.15u l=0.13u

* hold and snap of sc
* sd holds sc at its rail through a minimum device in series with one gated by ck, which lets go as ck
* approaches the other rail, so that the two sharpener units can move sc. A detector then snaps sc across
* through a parallel path. The NMOS are minimum devices, since a long lv NMOS leaks about ten times more at
* ff and 70 C, and the PMOS sit in stacks of two.
xfa sc sd fa vss sg13_lv_nmos w=0.15u l=0.13u
xfb fa ck vss vss sg13_lv_nmos w=0.15u l=0.13u
xfe sc e fe vss sg13_lv_nmos w=0.15u l=0.13u
xfg fe ck vss vss sg13_lv_nmos w=0.15u l=0.13u
xfc sc sd fc vdd sg13_lv_pmos w=0.15u l=0.13u
xfd fc ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xff sc f fh vdd sg13_lv_pmos w=0.15u l=0.13u
xfh fh ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* edge detectors
* e rises once sc has fallen by a PMOS threshold, against one NMOS unit, and f falls once sc has risen by an
* NMOS threshold, against one PMOS unit. sd cuts each detector once its snap is done, so each draws its unit
* for a few ns a cycle. Without them sc crossed the regenerative stage slowly and its crowbar current was
* half the block's current at ff and 70 C.
xda da sd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xdb e sc da vdd sg13_lv_pmos w=0.15u l=0.13u
xdc e iphase vss vss sg13_lv_nmos w=0.3u l=2u
xua ua sd vss vss sg13_lv_nmos w=0.15u l=0.13u
xub f sc ua vss sg13_lv_nmos w=0.15u l=0.13u
xuc f rb vdd vdd sg13_lv_pmos w=0.5u l=2u

* clock driver
* Small devices: cb drives the latch and the clock inverter, clk the clock pins of the wake logic (about
* 20 fF) with edges near 1 ns at ss and 0 C. Wider devices add leakage at ff and 70 C and buy edges that the
* cells do not need. The clock PMOS is twice as wide for equal edges.
xcbp cb sd vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xcbn cb sd vss vss sg13_lv_nmos w=0.15u l=0.13u
xclp clk cb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcln clk cb vss vss sg13_lv_nmos w=0.15u l=0.13u

* phase latch, p1 = nor(clk, p2, enb)
* The pull-downs are minimum devices, so p1 falls within ns of the clock edge. The pull-up is a stack of
* minimum devices ending in three parallel strings of two PMOS units: one and a half units lift p1 slowly
* once p2 is low, which gives a gap of some 75 ns at ff and 70 C and some 140 ns at typical, while p1 still
* reaches vdd/2 within a fifth of the ring's top period.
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
