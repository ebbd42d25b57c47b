Geldub en_toggle: en low for 1 us at 0.5 mA, then released
.include ../spice/geldub.spice
.include fixture.sp
* en falls once the output has settled to under 2 mV/us (by 3.25 us at
* fast_hot) and stays low long enough for the precharge to pull vout down to vin
* (0.25 us). The run ends 3.25 us after en returns, the row's 3 us and a few
* cell periods.
.param t_en_fall=3.75u t_en_back=4.75u

* Load: the mirror sink at 0.5 mA from power-up
.include sink.sp
Iload_ref 0 sink_ref pwl(0 0 20n 0.5m)

.control
set num_threads=1
save v(vout) v(vin) v(en) v(xdut.plate_a0) v(xdut.xsw0.gp_a) v(xdut.gn_a0)
+ v(xdut.top_a0) v(xdut.top_b0) v(xdut.top_a1) v(xdut.top_b1)
+ v(xdut.top_a2) v(xdut.top_b2) v(xdut.top_a3) v(xdut.top_b3)
option reltol=1e-3 chgtol=1e-15 trtol=14
tran 1n 8u 0 100p uic
rusage all
let marker = v(xdut.plate_a0)
let gate = v(xdut.xsw0.gp_a)
let boost = v(xdut.gn_a0)
let top = v(xdut.top_a0)
let top_b0 = v(xdut.top_b0)
let top_a1 = v(xdut.top_a1)
let top_b1 = v(xdut.top_b1)
let top_a2 = v(xdut.top_a2)
let top_b2 = v(xdut.top_b2)
let top_a3 = v(xdut.top_a3)
let top_b3 = v(xdut.top_b3)
set wr_singlescale
set wr_vecnames
wrdata en_toggle.txt vout vin en marker gate boost top top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
.endc
.end
