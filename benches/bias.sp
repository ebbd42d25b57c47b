* bias: reference current and nbias level with its mirror loads
.include ../spice/bias.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vsense_bias vdd vdd_bias 0

Xdut nbias vdd_bias 0 bias

* loads: OTA tail, VCO mirror and one spare gate of the same size, plus wire
XMtail tail_node nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvco vco_node nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMspare spare_node nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vtail tail_node 0 0.35
Vvco vco_node 0 0.5
Vspare spare_node 0 0.6
Cw_nbias nbias 0 30f

.control
set num_threads=1
save v(nbias) i(Vsense_bias)
op
let ibias_ua = 1e6 * i(Vsense_bias)
let nbias_v = v(nbias)
echo "ibias_ua = $&ibias_ua"
echo "nbias_v = $&nbias_v"
.endc
.end
