Geldub ramp, second part: en released at the end of the supply ramp
* benches/ramp.py runs this deck in the run's folder. state.ic holds every node
* voltage at the end of the first part (ramp_supply.sp), except the nets of the
* feedback divider's resistor string, which KLU cannot hold; the operating
* point under those .ic values starts this transient, with no uic, so the kit's
* inner device nodes start where the first part left them. Time here runs from
* the end of the supply ramp, 10 us after its start.
.include header.spice
.include cells.spice
.include geldub_top.spice
.include state.ic

* Supplies at their corner value behind 1 ohm
Vvin vin_supply 0 {vdd}
Rvin vin_supply vin 1
Vvdd vdd_supply 0 {vdd}
Rvdd vdd_supply vdd 1
Vref vref_supply 0 {vref}
Rref vref_supply vref 10k

* The host releases en after its own power-on reset, over 200 ns
Ven en_supply 0 pwl(0 0 200n {vdd})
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
save v(vout) v(vin) v(xdut.plate_a0) v(xdut.xsw0.gp_a) v(xdut.gn_a0)
+ v(xdut.top_a0) v(xdut.top_b0) v(xdut.top_a1) v(xdut.top_b1)
+ v(xdut.top_a2) v(xdut.top_b2) v(xdut.top_a3) v(xdut.top_b3)
option reltol=1e-3 chgtol=1e-15
* Tolerances and the 100 ps step cap as in fixture.sp
tran 1n 4u 0 100p
rusage all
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
wrdata start.txt vout vin marker gate boost top top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
.endc
.end
