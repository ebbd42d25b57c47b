* ota_ac: OTA small-signal response into the compensation stand-in
.include ../spice/bias.spice
.include ../spice/ota.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* bias, with the VCO's mirror gate as its other load
Xbias nbias vdd 0 bias
XMvco vco_node nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vvco_node vco_node 0 0.5
Cw_nbias nbias 0 30f

* reference and feedback tap, both behind 10 kOhm
Vref ref 0 {vref}
Rref ref inn 10k
Vfb fb 0 dc {vref} ac 1
Rfb fb inp 10k

Xdut inp inn out nbias vdd 0 ota

* compensation stand-in, series R-C, and the VCO's control gate (estimate)
Rcomp out comp 20k
Ccomp comp 0 8p
Cvco_gate out 0 30f

.control
set num_threads=1
save v(fb) v(inp) v(inn) v(out) v(xdut.mirror)

* Find the input that puts out at 0.65 V, then run AC around that point.
dc Vfb 0.6 1.0 0.1m
meas dc inp_at_balance find v(fb) when v(out)=0.65
alter Vfb dc = inp_at_balance
op
let out_at_balance = v(out)
echo "out_at_balance_v = $&out_at_balance"

ac dec 40 10 100meg
let h = v(out) / v(inp)
let hdb = db(h)
let mirror_db = db(v(xdut.mirror) / v(inp))

* gm from the slope: h = gm / (go + yload), with go = gm / a0 from the DC gain
let yload = 1 / (20k + 1 / (j(2 * pi * frequency) * 8p))
meas ac a0 find hdb at=10
let a0_lin = 10^(a0 / 20)
let gm_vector = mag(h * yload / (1 - h / a0_lin))
meas ac gm_at_slope find gm_vector at=100k

* The mirror node follows the input flat from the dominant pole up to its own
* pole, so its response is referred to 300 kHz.
meas ac f_unity when hdb=0 fall=1
meas ac mirror_lowf find mirror_db at=300k
let mirror_rel = mirror_db - mirror_lowf
meas ac f_mirror when mirror_rel=-3 fall=1

let dc_gain_db = a0
let unity_mhz = f_unity / 1e6
let gm_us = gm_at_slope * 1e6
let second_pole_mhz = f_mirror / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "gm_us = $&gm_us"
echo "second_pole_mhz = $&second_pole_mhz"
.endc
.end
