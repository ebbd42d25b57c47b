Geldub restep: 0.5 mA removed at 7 us and reapplied at 9 us, after the VCO has parked
.include ../spice/geldub.spice
.include fixture.sp

* Load: 0.5 mA, off from 7.1 to 9 us, and 10 pF
Iload vout 0 pwl(0 0 20n 0.5m 7u 0.5m 7.1u 0 9u 0 9.1u 0.5m)
Cload vout 0 10p

.control
set num_threads=1
save v(vout) v(xdut.vctrl) v(xdut.clk)
+ v(xdut.top_a0) v(xdut.top_b0) v(xdut.top_a1) v(xdut.top_b1)
+ v(xdut.top_a2) v(xdut.top_b2) v(xdut.top_a3) v(xdut.top_b3)
tran 1n 11u 0 0.2n uic

* lowest top plate after the load returns, and the output's dip
let top_min = 10
foreach node top_a0 top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
  meas tran low min v(xdut.$node) from=9u to=11u
  if low < top_min
    let top_min = low
  end
end
meas tran vout_before avg v(vout) from=8.8u to=9u
meas tran vout_min min v(vout) from=9u to=11u
meas tran vctrl_parked avg v(xdut.vctrl) from=8.8u to=9u
let dip = (vout_before - vout_min)*1e3
echo "top_min_v = $&top_min"
echo "dip_mv = $&dip"
.endc
.end
