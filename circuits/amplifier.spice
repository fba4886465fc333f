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
* 20 um2 each keeps their share of the random offset near 0.7 mV. A larger gate would add to the gate current,
* about 5 pA at 70 C, that droops vsample between samples. vsample drives the diode side, so vctrl rises while
* vsample is above vref.
xin1 da vsample tail vdd sg13_lv_pmos w=1u l=20u
xin2 vctrl vref tail vdd sg13_lv_pmos w=1u l=20u

* NMOS mirror load
* Four 1 um by 40 um units in series on each side, 160 um2 for matching. The ring control device has the same
* current density, so the lock level of vctrl follows the load diode voltage da over the corners. The gate
* current of these devices at 70 C is drawn from da and about balances that of the ring control device on vctrl.
xld1a da da la1 vss sg13_lv_nmos w=1u l=40u
xld1b la1 da la2 vss sg13_lv_nmos w=1u l=40u
xld1c la2 da la3 vss sg13_lv_nmos w=1u l=40u
xld1d la3 da vss vss sg13_lv_nmos w=1u l=40u
xld2a vctrl da lb1 vss sg13_lv_nmos w=1u l=40u
xld2b lb1 da lb2 vss sg13_lv_nmos w=1u l=40u
xld2c lb2 da lb3 vss sg13_lv_nmos w=1u l=40u
xld2d lb3 da vss vss sg13_lv_nmos w=1u l=40u

* gate current balance
* The load gates draw their gate current from da, about 130 pA at the fast corner, while the ring's control
* device draws less from vctrl, which lowered the offset to -0.41 mV there. This PMOS, gate on da and the rest
* on vdd, returns hole tunnelling current into da: about 30 pA at ff and 70 C, 6 pA at typical and 1 pA at
* slow, in step with the load gate current over the corners because both follow the oxide. 0.15 um2 sets
* the fast corner's offset band about zero, and a gate on da adds nothing to the output conductance at vctrl.
xgi vdd da vdd vdd sg13_lv_pmos w=0.15u l=1u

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
