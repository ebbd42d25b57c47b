* ota_ac: OTA small-signal response into the compensation stand-in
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
Vfb fb 0 dc {vref} ac 1
Rfb fb inp 10k

Xdut inp inn out nbias vdd_ota 0 ota

* compensation stand-in, series R-C, and the VCO's control gate (estimate)
Rcomp out comp 20k
Ccomp comp 0 8p
Cvco_gate out 0 30f

* Output hold, open until the short-circuit runs below set Rhold to 1 ohm
Vhold hold 0 0.65
Rhold out hold 1e12

.control
set num_threads=1
save v(fb) v(inp) v(inn) v(out) i(Vsense_ota) i(Vhold)

* Find the input that puts out at 0.65 V, then run AC around that point.
dc Vfb 0.6 1.0 0.1m
meas dc inp_at_balance find v(fb) when v(out)=0.65
set balance = "$&inp_at_balance"
alter Vfb dc = $balance
op
let out_at_balance = v(out)
echo "out_at_balance_v = $&out_at_balance"

ac dec 40 10 100meg
let h = v(out) / v(inp)
let hdb = db(h)

* gm from the slope: h = gm / (go + yload), with go = gm / a0 from the DC gain
let yload = 1 / (20k + 1 / (j(2 * pi * frequency) * 8p))
meas ac a0 find hdb at=10
let a0_lin = 10^(a0 / 20)
let gm_vector = mag(h * yload / (1 - h / a0_lin))
meas ac gm_at_slope find gm_vector at=100k
meas ac f_unity when hdb=0 fall=1

let dc_gain_db = a0
let unity_mhz = f_unity / 1e6
let gm_us = gm_at_slope * 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "gm_us = $&gm_us"

* The rest runs with out held at its level through 1 ohm, so the boost of the
* tail, whose gate is out, stays still and the short-circuit current is gm.
* The DC sweep runs again and each level's input is found before any AC run.
dc Vfb 0.6 1.0 0.1m
set levels = ( 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 )
set names = ( _0v45 _0v55 _0v65 _0v75 _0v85 _0v95 _1v05 _1v15 )
set inputs = ( )
foreach level $levels
  let input = -1
  let top = vecmax(v(out))
  let bottom = vecmin(v(out))
  if top > $level
    if bottom < $level
      meas dc input_found find v(fb) when v(out)=$level
      let input = input_found
    end
  end
  set inputs = ( $inputs "$&input" )
end
alter Rhold = 1

* second pole: the phase of the short-circuit transconductance at 2 MHz, near
* the loop's crossover, as a single pole. The mirror and the long pair's tail
* node both add to it; the mirror node alone rolls off near 13 MHz.
alter Vhold dc = 0.65
alter Vfb dc = $balance
ac lin 1 2meg 2meg
let lag = -ph(-i(Vhold) / v(inp))
let second_pole_mhz = 2 / tan(lag)
echo "second_pole_mhz = $&second_pole_mhz"

* gm against the output level, for the loop model: the boost follows out
* Values are kept in variables, because a vector belongs to the plot of the
* analysis that made it.
set kk = 1
foreach input $inputs
  if $input > 0
    alter Vhold dc = $levels[$kk]
    alter Vfb dc = $input
    op
    let supply = i(Vsense_ota) * 1e6
    set supply = "$&supply"
    ac lin 1 100k 100k
    let gm_level = mag(i(Vhold) / v(inp)) * 1e6
    set gm_level = "$&gm_level"
    ac lin 1 2meg 2meg
    let lag = -ph(-i(Vhold) / v(inp))
    let pole_level = 2 / tan(lag)
    echo "gm_us_at$names[$kk] = $gm_level"
    echo "second_pole_mhz_at$names[$kk] = $&pole_level"
    echo "ota_ua_at$names[$kk] = $supply"
  end
  let kn = $kk + 1
  set kk = "$&kn"
end
.endc
.end
