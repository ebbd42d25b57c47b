Geldub ramp, first part: the supplies ramp from zero over 10 us with en low
* benches/ramp.py runs this deck in the run's folder, which holds signoff's
* header (models, corner, options) and cells, and the top level without its
* includes. Nothing switches while en is low, so the step is capped at 10 ns,
* not at the 100 ps of the decks that pump (fixture.sp).
.include header.spice
.include cells.spice
.include geldub_top.spice

* Supplies ramp from zero behind 1 ohm
Vvin vin_supply 0 pwl(0 0 10u {vdd})
Rvin vin_supply vin 1
Vvdd vdd_supply 0 pwl(0 0 10u {vdd})
Rvdd vdd_supply vdd 1
Vref vref_supply 0 {vref}
Rref vref_supply vref 10k

* en is held low by the host through the whole ramp
Ven en_supply 0 0
Ren en_supply en 1k
Rtrim3 vdd_supply trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

Xdut vin vdd 0 vout vref en trim0 trim1 trim2 trim3 geldub

* Load: 4 kohm and 10 pF
Rload vout 0 4k
Cload vout 0 10p

.control
set num_threads=1
save all
option reltol=1e-3 chgtol=1e-15
tran 1n 10u 0 10n uic
rusage all
* Every node at every point, for the end state that starts the second part
write supply.raw
let marker = v(xdut.plate_a0)
let top = v(xdut.top_a0)
let gate = v(xdut.xsw0.gp_a)
let boost = v(xdut.gn_a0)
let top_b0 = v(xdut.top_b0)
let top_a1 = v(xdut.top_a1)
let top_b1 = v(xdut.top_b1)
let top_a2 = v(xdut.top_a2)
let top_b2 = v(xdut.top_b2)
let top_a3 = v(xdut.top_a3)
let top_b3 = v(xdut.top_b3)
set wr_singlescale
set wr_vecnames
wrdata supply.txt vout vin marker gate boost top top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
.endc
.end
