Ring floor and top frequency on the block alone

* ring with a reference stand-in on pbias
* Four 1 um by 32 um PMOS units in parallel on 16 nA set pbias, as the reference's R-branch diode does at
* typical, so each floor and limit unit copies a quarter of it. en rises at 1 us
* from the stopped state. vctrl comes through 100 kOhm, first at vss for the floor, then at vdd for the top,
* and ck carries a small load in place of the phase generator.
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.02u {vdd})
xdiode pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u m=4
ibias pbias 0 16n
vctl vctrl_src 0 0
rctl vctrl_src vctrl 100k
xring vdd 0 en vctrl pbias ck ring
cck ck 0 3f

.control
set num_threads=1
save v(ck) v(vdd)

* floor with vctrl at vss, two periods after two of settling
tran 200n 480u
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
set half_s = "$&half"
set vdd_s = "$&vdd_v"
meas tran floor_start when v(ck)=$half_s rise=2
meas tran floor_end when v(ck)=$half_s rise=4
let floor_hz = 2/(floor_end - floor_start)
set floor_s = "$&floor_hz"

* top with vctrl at vdd
alter vctl dc = $vdd_s
tran 20n 60u
meas tran top_start when v(ck)=$half_s rise=2
meas tran top_end when v(ck)=$half_s rise=4
let top_hz = 2/(top_end - top_start)
let top_to_floor = top_hz/$floor_s
echo "floor_hz = $floor_s"
echo "top_hz = $&top_hz"
echo "top_to_floor = $&top_to_floor"
.endc

.end
