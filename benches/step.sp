Geldub step: load from 0.1 to 0.5 mA in 100 ns at 2 us
.include ../spice/geldub.spice
.include fixture.sp

* Load: stepped sink and 10 pF
Iload vout 0 pwl(0 0 20n 0.1m 2u 0.1m 2.1u 0.5m)
Cload vout 0 10p

.control
set num_threads=1
save v(vout) v(vin) v(xdut.plate_a0) v(xdut.top_a0) v(xdut.xsw0.gp_a) v(xdut.gn_a0)
option reltol=1e-3 chgtol=1e-15
tran 1n 8u 0 100p uic
rusage all
let marker = v(xdut.plate_a0)
let top = v(xdut.top_a0)
let gate = v(xdut.xsw0.gp_a)
let boost = v(xdut.gn_a0)
set wr_singlescale
set wr_vecnames
wrdata step.txt vout vin marker top gate boost
.endc
.end
