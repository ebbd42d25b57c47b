Geldub restep: 0.5 mA removed at 2.5 us and reapplied at 4.5 us, after the VCO has parked
.include ../spice/geldub.spice
.include fixture.sp

* Load: 0.5 mA, off from 2.6 to 4.5 us, and 10 pF
Iload vout 0 pwl(0 0 20n 0.5m 2.5u 0.5m 2.6u 0 4.5u 0 4.6u 0.5m)
Cload vout 0 10p

.control
set num_threads=1
save v(vout) v(xdut.vctrl) v(xdut.clk)
+ v(xdut.top_a0) v(xdut.top_b0) v(xdut.top_a1) v(xdut.top_b1)
+ v(xdut.top_a2) v(xdut.top_b2) v(xdut.top_a3) v(xdut.top_b3)
tran 1n 6.5u 0 0.2n uic

* lowest top plate after the load returns, and the output's dip
let top_min = 10
foreach node top_a0 top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
  meas tran low min v(xdut.$node) from=4.5u to=6.5u
  if low < top_min
    let top_min = low
  end
end
meas tran vout_before avg v(vout) from=4.3u to=4.5u
meas tran vout_min min v(vout) from=4.5u to=6.5u
meas tran vctrl_parked avg v(xdut.vctrl) from=4.3u to=4.5u
let dip = (vout_before - vout_min)*1e3
echo "top_min_v = $&top_min"
echo "dip_mv = $&dip"
.endc
.end
