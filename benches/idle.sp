Geldub idle: input current with no load
.include ../spice/geldub.spice
.include fixture.sp

* Load: 10 pF alone
Cload vout 0 10p

.control
set num_threads=1
save v(vout) i(vvin) i(vvdd) v(xdut.vctrl)
option reltol=1e-3 chgtol=1e-15
tran 1n 4u 0 100p uic
rusage all
let ivin = -i(vvin)
let ivdd = -i(vvdd)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata idle.txt vout ivin ivdd vctrl
.endc
.end
