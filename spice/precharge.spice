* precharge: vin to vout bypass while the pump is stopped
.subckt precharge vin vout pre_on vdd vss

* pass switch
XPASS vout gate vin well sg13_hv_pmos w=160u l=0.45u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u ; 180 ohm at slow_cold with only vin of drive, it saturates when narrower

* well switches
XWELL_IN well vout vin well sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well to vin when vout is low
XWELL_OUT well vin vout well sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well to vout when vout is high
* While off, the well is also tied to vout through a weak device. Without it the
* well floats when vout is within a threshold of vin, the 0.4 pF pass gate
* discharges it, and the half-on switch holds vout at vin after en rises.
XWELL_HOLD well gate_b vout well sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 60 kohm, limits the vin to vout current with vout shorted
XWELL_CAP well vss well well sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 0.1 pF of well decoupling

* input inverter
XINV_N pre_off pre_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, static signal
XINV_P pre_off pre_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, static signal

* level shifter
* The shifter output is the pass gate itself. Turn-off takes tens of ns,
* which is short beside the count that follows en.
XSHIFT_1 gate pre_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; overpowers the 1 um pull-up at vdd of drive
XSHIFT_2 gate_b pre_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as above
XSHIFT_3 gate gate_b well well sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak latch pull-up
XSHIFT_4 gate_b gate well well sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as above

* wire loads
C_gate gate vss 5f
C_well well vss 5f
C_vout vout vss 20f ; to the output bus
.ends precharge
