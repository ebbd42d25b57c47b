* soft_start: slowly falling floor under vctrl after en rises

.subckt soft_start en vctrl nbias vdd vss

* ramp, held at vdd while en is low
XRESET ramp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; outruns XSINK by far
XSINK ramp nbias vss vss sg13_lv_nmos w=0.15u l=14.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 1/8 of the 1u/12u bias diode, 0.3 to 0.6 uA
XCRAMP ramp vss cap_cmim w=40u l=40u ; 2.4 pF, so the ramp falls at 0.12 to 0.25 V/us

* floor follower
* Wide, so its Vgs stays near threshold and the floor starts at or above the
* operating point of every corner. It only sources, so once vout passes its
* target the OTA lifts vctrl freely, and below 0.3 V of ramp it is off for good.
XFOLLOW vdd ramp vctrl vss sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; sources over 4 uA near threshold, more than the OTA sinks

* wire loads
Cw_ramp ramp vss 3f
.ends soft_start
