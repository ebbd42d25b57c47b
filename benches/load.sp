Geldub load: 0.5 mA steady state at trim code 8
.include ../spice/geldub.spice
.include fixture.sp

* Load: 0.5 mA through the mirror sink from power-up, as a bias load of the
* host chip draws it, and 10 pF
.include sink.sp
Iload_ref 0 sink_ref pwl(0 0 20n 0.5m)

* The output reaches its target about 1.5 us after en, and the last 0.5 us of
* the run is measured. At slow_cold the output still moved by 4.2 mV/us at
* 4.5 us (clean-clone CI run on commit 9089be8), so the run lasts 6 us. Slow
* devices at 125 C settle last, and the output_slow_hot row sets t_stop to 7 us.
* Tolerances and the 100 ps step cap as in fixture.sp.
.param t_stop=6u
.tran 1n {t_stop} 0 100p uic

.control
set num_threads=1
save v(vout) v(vin) v(vdd) i(vvin) i(vvdd) i(vprobe) v(xdut.vctrl)
+ v(xdut.plate_a0) v(xdut.top_a0) v(xdut.well_a0) v(xdut.xsw0.gp_a) v(xdut.gn_a0)
+ i(v.xdut.vsense_a0) i(v.xdut.vsense_b0) i(v.xdut.vsense_a1) i(v.xdut.vsense_b1)
+ i(v.xdut.vsense_a2) i(v.xdut.vsense_b2) i(v.xdut.vsense_a3) i(v.xdut.vsense_b3)
option reltol=1e-3 chgtol=1e-15 trtol=14
run
rusage all

let ivin = -i(vvin)
let ivdd = -i(vvdd)
let iout = i(vprobe)
let marker = v(xdut.plate_a0)
let top = v(xdut.top_a0)
let well = v(xdut.well_a0)
let gate = v(xdut.xsw0.gp_a)
let boost = v(xdut.gn_a0)
let vctrl = v(xdut.vctrl)
let isw_a0 = i(v.xdut.vsense_a0)
let isw_b0 = i(v.xdut.vsense_b0)
let isw_a1 = i(v.xdut.vsense_a1)
let isw_b1 = i(v.xdut.vsense_b1)
let isw_a2 = i(v.xdut.vsense_a2)
let isw_b2 = i(v.xdut.vsense_b2)
let isw_a3 = i(v.xdut.vsense_a3)
let isw_b3 = i(v.xdut.vsense_b3)
set wr_singlescale
set wr_vecnames
wrdata load.txt vout iout vin ivin vdd ivdd marker top well gate boost vctrl isw_a0 isw_b0 isw_a1 isw_b1 isw_a2 isw_b2 isw_a3 isw_b3
.endc
.end
