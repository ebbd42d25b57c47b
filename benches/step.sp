Geldub step: load from 0.1 to 0.5 mA in 100 ns, once the 0.1 mA output has settled
.include ../spice/geldub.spice
.include fixture.sp

* Load: the mirror sink at 0.1 mA from power-up, stepped to 0.5 mA at t_step
* The measurement refuses a step whose last 1.5 us before it moves by more than
* 2 mV/us, a span that holds three cell periods at the 0.1 mA rate of fast_hot.
* There the start-up overshoot still fades until about 3 us (clean-clone CI run
* on commit 9089be8), so the step comes at 4.5 us. The run ends 6 us after the
* step, the end of the ringing window.
.param t_step=4.5u
.include sink.sp
Iload_ref 0 sink_ref pwl(0 0 20n 0.1m {t_step} 0.1m {t_step+100n} 0.5m)

.control
set num_threads=1
save v(vout) v(vin) i(vprobe) v(xdut.plate_a0) v(xdut.top_a0) v(xdut.xsw0.gp_a) v(xdut.gn_a0)
option reltol=1e-3 chgtol=1e-15
tran 1n 10.5u 0 100p uic
rusage all
let iout = i(vprobe)
let marker = v(xdut.plate_a0)
let top = v(xdut.top_a0)
let gate = v(xdut.xsw0.gp_a)
let boost = v(xdut.gn_a0)
set wr_singlescale
set wr_vecnames
wrdata step.txt vout iout vin marker top gate boost
.endc
.end
