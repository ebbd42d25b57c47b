* ota_dc: OTA DC transfer around the 0.8 V reference
.include ../spice/bias.spice
.include ../spice/ota.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vsense_ota vdd vdd_ota 0

* bias, with the VCO's mirror gate as its other load
Xbias nbias vdd 0 bias
XMvco vco_node nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vvco_node vco_node 0 0.5
Cw_nbias nbias 0 30f

* reference and feedback tap, both behind 10 kOhm
Vref ref 0 {vref}
Rref ref inn 10k
Vfb fb 0 {vref}
Rfb fb inp 10k

Xdut inp inn out nbias vdd_ota 0 ota

* compensation network stand-in, and the VCO's control gate (estimate)
Cload out 0 10p
Cvco_gate out 0 30f

.control
set num_threads=1
save v(inp) v(inn) v(out) i(Vsense_ota)
dc Vfb 0.6 1.0 0.1m

let gain = deriv(v(out)) / deriv(v(inp))
let below = v(inp) - v(inn) + 0.1
let above = v(inp) - v(inn) - 0.1

meas dc inp_at_balance find v(inp) when v(out)=0.65
meas dc inn_at_balance find v(inn) when v(out)=0.65
meas dc gain_at_balance find gain when v(out)=0.65
meas dc gain_at_low find gain when v(out)=0.5
meas dc gain_at_high find gain when v(out)=0.9
meas dc isupply find i(Vsense_ota) when v(out)=0.65
meas dc out_low find v(out) when below=0
meas dc out_high find v(out) when above=0

let gain_db = db(gain_at_balance)
let gain_db_0v5 = db(gain_at_low)
let gain_db_0v9 = db(gain_at_high)
let offset_mv = 1e3 * (inp_at_balance - inn_at_balance)
let supply_ua = 1e6 * isupply
echo "gain_db = $&gain_db"
echo "gain_db_0v5 = $&gain_db_0v5"
echo "gain_db_0v9 = $&gain_db_0v9"
echo "out_min_v = $&out_low"
echo "out_max_v = $&out_high"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
