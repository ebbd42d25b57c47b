* cap_driver: bottom-plate drivers of one cell, supplied from vin
.subckt cap_driver in_a in_b plate_a plate_b vin vss

* plate A chain
* The first stage is long and slow on purpose. It carries the non-overlap
* delay that two more kit delay cells a slice gave before, with no extra gates
* to switch (switch_timing margins in the design note).
XA1_N a1 in_a vss vss sg13_lv_nmos w=0.3u l=2.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; delays the rising plate, the charge switch turns off first
XA1_P a1 in_a vin vin sg13_lv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; delays the falling plate, the output switch turns off first
XA2_N a2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; taper of 3
XA2_P a2 a1 vin vin sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XA3_N a3 a2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; taper of 3
XA3_P a3 a2 vin vin sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XA4_N plate_a a3 vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ad=2.85p as=3.6p pd=17.28u ps=22.88u ; 60 ohm at slow_hot, a sixth of the charge switch
XA4_P plate_a a3 vin vin sg13_lv_pmos w=30u l=0.13u ng=12 ad=5.7p as=6.45p pd=34.56u ps=40.16u ; 100 ohm at slow_hot, a quarter of the output switch

* plate B chain
XB1_N b1 in_b vss vss sg13_lv_nmos w=0.3u l=2.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as plate A
XB1_P b1 in_b vin vin sg13_lv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2_N b2 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB2_P b2 b1 vin vin sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XB3_N b3 b2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XB3_P b3 b2 vin vin sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XB4_N plate_b b3 vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ad=2.85p as=3.6p pd=17.28u ps=22.88u
XB4_P plate_b b3 vin vin sg13_lv_pmos w=30u l=0.13u ng=12 ad=5.7p as=6.45p pd=34.56u ps=40.16u

* wire loads
C_a3 a3 vss 3f
C_b3 b3 vss 3f
C_plate_a plate_a vss 20f ; to the capacitor array
C_plate_b plate_b vss 20f ; to the capacitor array
.ends cap_driver
