Geldub restep: 0.5 mA removed at 2 us and reapplied at 3.4 us, after the VCO has parked
.include ../spice/geldub.spice
.include fixture.sp

* Load: the mirror sink at 0.5 mA, off from 2.1 to 3.4 us
.include sink.sp
Iload_ref 0 sink_ref pwl(0 0 20n 0.5m 2u 0.5m 2.1u 0 3.4u 0 3.5u 0.5m)

.control
set num_threads=1
save v(vout) v(xdut.vctrl)
+ v(xdut.top_a0) v(xdut.top_b0) v(xdut.top_a1) v(xdut.top_b1)
+ v(xdut.top_a2) v(xdut.top_b2) v(xdut.top_a3) v(xdut.top_b3)
option reltol=1e-3 chgtol=1e-15 trtol=14
tran 1n 4.5u 0 100p uic
rusage all
let vctrl = v(xdut.vctrl)
let top_a0 = v(xdut.top_a0)
let top_b0 = v(xdut.top_b0)
let top_a1 = v(xdut.top_a1)
let top_b1 = v(xdut.top_b1)
let top_a2 = v(xdut.top_a2)
let top_b2 = v(xdut.top_b2)
let top_a3 = v(xdut.top_a3)
let top_b3 = v(xdut.top_b3)
set wr_singlescale
set wr_vecnames
wrdata restep.txt vout vctrl top_a0 top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
.endc
.end
