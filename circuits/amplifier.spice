* Subthreshold error amplifier

.subckt amplifier vdd vss en preset pbias vref vsample vctrl

* enable inverter
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* slow preset inverters
* Long channels stretch the preset edges, because a nanosecond edge coupled through the switches into the
* high-impedance replica node stopped the transient solver.
xpri presetb preset vss vss sg13_lv_nmos w=0.15u l=2u
xprp presetb preset vdd vdd sg13_lv_pmos w=0.15u l=2u
xpdi presetd presetb vss vss sg13_lv_nmos w=0.15u l=2u
xpdp presetd presetb vdd vdd sg13_lv_pmos w=0.15u l=2u

* tail, two units of the reference mirror
xt1 tail pbias vdd vdd sg13_lv_pmos w=1u l=32u
xt2 tail pbias vdd vdd sg13_lv_pmos w=1u l=32u

* PMOS input pair
* 4 um by 20 um a side, 80 um2, brings the pair's share of the random offset from about 0.73 mV to 0.35 mV.
* The cost is the gate on vsample, about 155 fF against 50 fF, and four times the gate current there, which
* droops vsample between samples. vsample drives the diode side, so vctrl rises while vsample is above vref.
* The layout draws each side as four 1 um units in common-centroid rows. One wide device is kept here because
* the operating point of the offset bench at ss and 0 C failed with four parallel units and fell back to a
* half-started reference.
xin1 da vsample tail vdd sg13_lv_pmos w=4u l=20u
xin2 vctrl vref tail vdd sg13_lv_pmos w=4u l=20u

* NMOS mirror load
* Four 1.5 um by 60 um units in series on each side, 360 um2, which brings the load's share of the offset from
* about 0.37 mV to 0.25 mV. The ratio of 1/160 is that of the ring control device, so the lock level of vctrl
* still follows the load diode voltage da over the corners. The gate current of these devices at 70 C is
* drawn from da and about balances that of the ring control device on vctrl.
xld1a da da la1 vss sg13_lv_nmos w=1.5u l=60u
xld1b la1 da la2 vss sg13_lv_nmos w=1.5u l=60u
xld1c la2 da la3 vss sg13_lv_nmos w=1.5u l=60u
xld1d la3 da vss vss sg13_lv_nmos w=1.5u l=60u
xld2a vctrl da lb1 vss sg13_lv_nmos w=1.5u l=60u
xld2b lb1 da lb2 vss sg13_lv_nmos w=1.5u l=60u
xld2c lb2 da lb3 vss sg13_lv_nmos w=1.5u l=60u
xld2d lb3 da vss vss sg13_lv_nmos w=1.5u l=60u

* gate current balance
* The load gates draw their gate current from da, about 2.3 times the 130 pA at the fast corner of the former 160 um2 load, while
* the ring's control device draws much less from vctrl, which would put the offset near -0.9 mV there. This
* PMOS, gate on da and the rest on vdd, returns hole tunnelling current into da, in step with the load gate
* current over the corners because both follow the oxide. 0.6 um2 centres the fast corner's offset band about
* zero (0.15 um2 with the 160 um2 load), and a gate on da adds nothing to the output conductance at vctrl.
xgi vdd da vdd vdd sg13_lv_pmos w=0.53u l=1u

* loop capacitor C_L of 7.8 pF
xcl vctrl vss cap_cmim w=72u l=72u

* preset
* While preset is high a copy of about twice the R-branch current charges C_L into xrep, five units of the ring
* control device in parallel, whose gate then sits where the ring control device carries about a third of its
* lock current, about 40 mV below the lock level.
xps ps pbias vdd vdd sg13_lv_pmos w=1u l=4u
xpsw rep presetb ps vdd sg13_lv_pmos w=0.3u l=0.13u
xrep1 rep rep vss vss sg13_lv_nmos w=0.5u l=20u
xrep2 rep rep vss vss sg13_lv_nmos w=0.5u l=20u
xrep3 rep rep vss vss sg13_lv_nmos w=0.5u l=20u
xrep4 rep rep vss vss sg13_lv_nmos w=0.5u l=20u
xrep5 rep rep vss vss sg13_lv_nmos w=0.5u l=20u
* The preset switch is a stacked pair, because the leakage of one device at 70 C, tens of pA drawn from vctrl,
* would add a few tenths of a mV of offset.
xpt1 vctrl presetd pt vss sg13_lv_nmos w=0.3u l=0.13u
xpt2 pt presetd rep vss sg13_lv_nmos w=0.3u l=0.13u

* hold at vss while disabled
* The clamp ties vctrl to da, which the load diode pulls to vss while disabled. Once locked vctrl sits next to
* da, so the clamp draws no leakage from vctrl.
xoff vctrl enb da vss sg13_lv_nmos w=0.3u l=0.13u

.ends amplifier
