soft_start: vctrl floor after en rises, with the OTA sinking its whole tail
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/vco.spice
.include ../spice/soft_start.spice

* Supplies from zero, en released at 2 us
Vsupply vdd_s 0 pwl(0 0 20n {vdd})
Rvdd vdd_s vdd 1
Vref vref_s 0 pwl(0 0 20n {vref})
Rref vref_s vref 10k
Ven en_s 0 pwl(0 0 2u 0 2.0002u {vdd})
Ren en_s en 1k

* vfb held low, as while the output comes up
Vfb vfb 0 0.5

* Loop front end as in the top level
Xbias nbias vdd 0 bias
Xota vfb vref vctrl nbias vdd 0 ota
Xvco vctrl en clk nbias vdd 0 vco
XRcomp vctrl comp 0 rhigh w=0.5u l=30u
XCcomp comp 0 cap_cmim w=50u l=50u
Xsoft en vctrl nbias vdd 0 soft_start
Cvctrl vctrl 0 20f
Cclk clk 0 20f

.control
set num_threads=1
save v(vctrl) v(xsoft.ramp) v(clk) v(comp)
tran 2n 10u 0 2n uic

* floor just after en, its fall rate, and when the follower lets go
meas tran before find v(vctrl) at=1.9u
meas tran floor_start find v(vctrl) at=2.2u
meas tran floor_3u find v(vctrl) at=3u
meas tran floor_4u find v(vctrl) at=4u
meas tran t_free when v(xsoft.ramp)=0.3 fall=1
let rate = floor_3u - floor_4u
let free_us = (t_free - 2e-6)*1e6
echo "vctrl_en_low_v = $&before"
echo "floor_start_v = $&floor_start"
echo "floor_rate_v_per_us = $&rate"
echo "floor_free_us = $&free_us"
.endc
.end
