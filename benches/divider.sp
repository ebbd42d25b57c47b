* divider: feedback tap ratio for every trim code
.include ../spice/fb_divider.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vout_source out_source 0 2.0
Rout_source out_source vout 100

* trim pins, static logic behind 1 kOhm
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k

Xdut vout vfb trim0 trim1 trim2 trim3 vdd 0 fb_divider

* OTA input device as the load on vfb, source at its tail level
XMload tail_node vfb tail_node 0 sg13_lv_nmos w=1u l=4u ng=2 ad=0.19p as=0.34p pd=0.76u ps=2.36u
Vtail tail_node 0 0.35

.control
set num_threads=1
save v(vout) v(vfb) i(Vout_source)
let ratio = vector(16)
let supply_current = vector(16)
let high = @Vsupply[dc]
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter Vtrim0 dc = $&bit0 * $&high
  alter Vtrim1 dc = $&bit1 * $&high
  alter Vtrim2 dc = $&bit2 * $&high
  alter Vtrim3 dc = $&bit3 * $&high
  op
  let ratio[code] = v(vfb) / v(vout)
  let supply_current[code] = -i(Vout_source)
  let code = code + 1
end

* Each step is taken as a share of the code 8 output, where it is exactly 0.5 %
* when the taps sit on their design ratios.
let step_pct = vector(15)
let c = 0
while c < 15
  let step_pct[c] = 100 * ratio[8] * (1 / ratio[c + 1] - 1 / ratio[c])
  let c = c + 1
end
let step_pct_min = vecmin(step_pct)
let step_pct_max = vecmax(step_pct)
let i_ua = 1e6 * supply_current[8]
let ratio_err_pct_c08 = 100 * (ratio[8] / 0.4 - 1)

let c = 0
while c < 16
  let value = ratio[c]
  if c < 10
    echo "ratio_c0$&c = $&value"
  else
    echo "ratio_c$&c = $&value"
  end
  let c = c + 1
end
echo "step_pct_min = $&step_pct_min"
echo "step_pct_max = $&step_pct_max"
echo "ratio_err_pct_c08 = $&ratio_err_pct_c08"
echo "i_ua = $&i_ua"
.endc
.end
