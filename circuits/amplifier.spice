* Subthreshold error amplifier

.subckt amplifier vdd vss en preset itail vref vsample vctrl

* enable inverter, minimum devices for a static logic level
xeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* slow preset inverters
* Long channels stretch the preset edges, because a nanosecond edge coupled through xst and xpt into the
* high-impedance tail and replica nodes stopped the transient solver.
xpri presetb preset vss vss sg13_lv_nmos w=0.15u l=2u
xprp presetb preset vdd vdd sg13_lv_pmos w=0.15u l=2u
xpdi presetd presetb vss vss sg13_lv_nmos w=0.15u l=2u
xpdp presetd presetb vdd vdd sg13_lv_pmos w=0.15u l=2u

* PMOS input pair, 32 um2 each for offset
* vsample drives the diode side, so vctrl rises while vsample is above vref.
xin1 da vsample itail vdd sg13_lv_pmos w=8u l=4u
xin2 vctrl vref itail vdd sg13_lv_pmos w=8u l=4u

* NMOS mirror load, long and narrow to lower its referred offset
xld1 da da vss vss sg13_lv_nmos w=1u l=40u
xld2 vctrl da vss vss sg13_lv_nmos w=1u l=40u

* loop capacitor C_L of 7.8 pF, so itail slews vctrl by about 0.8 V/ms and the loop crosses over well below f/30
xcl vctrl vss cap_cmim w=72u l=72u

* preset
* While preset is high the itail current is steered into xrep, a copy of the ring control device 27 times as wide,
* whose gate then sits where the ring control device carries a quarter of the floor current.
xst itail presetb rep vdd sg13_lv_pmos w=0.3u l=0.13u
xrep rep rep vss vss sg13_lv_nmos w=27u l=0.13u
xpt vctrl presetd rep vss sg13_lv_nmos w=0.3u l=0.13u

* hold at vss while disabled
xoff vctrl enb vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends amplifier
