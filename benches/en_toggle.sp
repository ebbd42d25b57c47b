Geldub en_toggle: en low for 2 us at 0.5 mA, then released
.include ../spice/geldub.spice
.include fixture.sp
.param t_en_fall=7u t_en_back=9u

* Load: 0.5 mA and 10 pF
Iload vout 0 pwl(0 0 20n 0.5m)
Cload vout 0 10p

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xsw0.gp_a) v(xdut.gn_a0)
+ v(xdut.top_a0) v(xdut.top_b0) v(xdut.top_a1) v(xdut.top_b1)
+ v(xdut.top_a2) v(xdut.top_b2) v(xdut.top_a3) v(xdut.top_b3)
tran 1n 13u 0 0.2n uic
let top_min = 10
foreach node top_a0 top_b0 top_a1 top_b1 top_a2 top_b2 top_a3 top_b3
  meas tran low min v(xdut.$node) from=7u to=13u
  if low < top_min
    let top_min = low
  end
end
meas tran vout_low min v(vout) from=7u to=13u
meas tran vout_end avg v(vout) from=12.5u to=13u
let gate_source = abs(v(xdut.xsw0.gp_a) - v(xdut.top_a0))
let gate_drain = abs(v(xdut.xsw0.gp_a) - v(vout))
let boost_source = abs(v(xdut.gn_a0) - v(vin))
let boost_drain = abs(v(xdut.gn_a0) - v(xdut.top_a0))
let stress = vecmax(gate_source)
if vecmax(gate_drain) > stress
  let stress = vecmax(gate_drain)
end
if vecmax(boost_source) > stress
  let stress = vecmax(boost_source)
end
if vecmax(boost_drain) > stress
  let stress = vecmax(boost_drain)
end
echo "top_min_v = $&top_min"
echo "hv_stress_v = $&stress"
.endc
.end
