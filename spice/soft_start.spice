* soft_start: decaying current into the divider tap, so the target rises after en

.subckt soft_start en vfb vdd vss

* enable inverter
XINVP en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum inverter, two small gates
XINVN en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum inverter

* ramp, held at vss while en is low
* The long charger loses as much to mobility when hot as it gains from its lower
* threshold, so the ramp runs at 0.85 V/us within a few percent at every corner.
XCHARGE ramp en_b vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; about 0.25 uA into XCRAMP
XRESET ramp en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; empties XCRAMP in a few ns
XCRAMP ramp vss cap_cmim w=14u l=14u ; 0.29 pF

* source into vfb
* Fully on while en is low, its 0.57 to 0.84 uA through the upper string puts
* the target between 0.2 V under and 0.03 V over vin. The target then rises with
* the square of the falling overdrive, steep at first and flat at the end, so the
* loop catches up while the output is still low.
* The ramp rate hardly moves, so the spread in time comes from the source's
* threshold and the divider's lag. The source turns off once the ramp passes vdd
* less |Vt|, about 0.65 V at slow_cold, 0.8 V at tt and 1.0 V at fast_hot, and the
* divider is slowest at slow_cold, where rhigh is highest. The target is within
* 1 % of its final value 1.3 to 1.45 us after en.
XSOURCE vfb ramp vdd vdd sg13_lv_pmos w=0.25u l=10u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u ; long, for under 0.1 nA at ff 125 C once off

* wire loads
Cw_ramp ramp vss 3f
.ends soft_start
