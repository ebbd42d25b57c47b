Plate-edge interleave of the four cells at the 0.5 mA rate, clk duty
.include ../spice/bias.spice
.include ../spice/vco.spice
.include ../spice/phase_gen.spice
.include ../spice/cap_driver.spice

* The decks' charge tolerance with the project's reltol, as in the vco bench:
* at the three corners the spacing error moved by under 0.02 % of the period
* against 1e-16 C, in 0.6 to 0.66 of the time. reltol 1e-3 stopped its
* transients at tt and fast_hot (design note, simulation).
.option chgtol=1e-15

* supplies: control on vdd, plate drivers on vin, flying-cap returns on their own source
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vpump vpump 0 {vdd}
Rpump vpump vin 1
Vtop vtop_src 0 {vdd}
Rtop vtop_src vtop 1

* bias block, also loaded by the OTA tail
Xbias nbias vdd 0 bias
XMtail tail nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vtail tail 0 0.3

* en through 1 kohm, the phase generator's own copy held low during the search
.param ten=20n tpg=20n
Ven en_src 0 pwl(0 0 {ten} 0 {ten+150p} {vdd})
Ren en_src en 1k
Venpg enpg_src 0 pwl(0 0 {tpg} 0 {tpg+150p} {vdd})
Renpg enpg_src en_pg 1k

* vctrl on a bench source
* The operating point holds en low, so XPULL starts vctrl near vdd. 10 kohm
* brings it onto the source within 300 ns of en.
.param vset=0.6
Vctl vctl_src 0 {vset}
Rctl vctl_src vctrl 10k
Cctl vctrl 0 5p

Xvco vctrl en clk nbias vdd 0 vco
Cclk clk 0 20f

Xpg clk en_pg pre_on
+ drv_a0 drv_b0 pon_a0 pon_b0 non_a0 non_b0 plate_a0 plate_b0
+ drv_a1 drv_b1 pon_a1 pon_b1 non_a1 non_b1 plate_a1 plate_b1
+ drv_a2 drv_b2 pon_a2 pon_b2 non_a2 non_b2 plate_a2 plate_b2
+ drv_a3 drv_b3 pon_a3 pon_b3 non_a3 non_b3 plate_a3 plate_b3
+ vdd 0 phase_gen

* precharge level shifter input and wire
Cpre pre_on 0 35f

* switch-cell inputs: a small inverter (3 fF) and 20 fF of wire on every command
Cpona0 pon_a0 0 23f
Cponb0 pon_b0 0 23f
Cnona0 non_a0 0 23f
Cnonb0 non_b0 0 23f
Cpona1 pon_a1 0 23f
Cponb1 pon_b1 0 23f
Cnona1 non_a1 0 23f
Cnonb1 non_b1 0 23f
Cpona2 pon_a2 0 23f
Cponb2 pon_b2 0 23f
Cnona2 non_a2 0 23f
Cnonb2 non_b2 0 23f
Cpona3 pon_a3 0 23f
Cponb3 pon_b3 0 23f
Cnona3 non_a3 0 23f
Cnonb3 non_b3 0 23f

* cap drivers and plates
* Each flying capacitor returns to vtop through 200 ohm, between the charge
* switch (190 ohm) and the output switch (340 ohm) at slow_cold. In the doubler
* the top plate floats during the plate edges, so this load is the heavier one.
Xdrv0 drv_a0 drv_b0 plate_a0 plate_b0 vin 0 cap_driver
Xdrv1 drv_a1 drv_b1 plate_a1 plate_b1 vin 0 cap_driver
Xdrv2 drv_a2 drv_b2 plate_a2 plate_b2 vin 0 cap_driver
Xdrv3 drv_a3 drv_b3 plate_a3 plate_b3 vin 0 cap_driver

XCfa0_0 top_a0 plate_a0 cap_cmim w=63.2u l=63.2u
XCfa0_1 top_a0 plate_a0 cap_cmim w=63.2u l=63.2u
Cplate_a0 plate_a0 0 64f
Rsw_a0 top_a0 vtop 200
XCfb0_0 top_b0 plate_b0 cap_cmim w=63.2u l=63.2u
XCfb0_1 top_b0 plate_b0 cap_cmim w=63.2u l=63.2u
Cplate_b0 plate_b0 0 64f
Rsw_b0 top_b0 vtop 200
XCfa1_0 top_a1 plate_a1 cap_cmim w=63.2u l=63.2u
XCfa1_1 top_a1 plate_a1 cap_cmim w=63.2u l=63.2u
Cplate_a1 plate_a1 0 64f
Rsw_a1 top_a1 vtop 200
XCfb1_0 top_b1 plate_b1 cap_cmim w=63.2u l=63.2u
XCfb1_1 top_b1 plate_b1 cap_cmim w=63.2u l=63.2u
Cplate_b1 plate_b1 0 64f
Rsw_b1 top_b1 vtop 200
XCfa2_0 top_a2 plate_a2 cap_cmim w=63.2u l=63.2u
XCfa2_1 top_a2 plate_a2 cap_cmim w=63.2u l=63.2u
Cplate_a2 plate_a2 0 64f
Rsw_a2 top_a2 vtop 200
XCfb2_0 top_b2 plate_b2 cap_cmim w=63.2u l=63.2u
XCfb2_1 top_b2 plate_b2 cap_cmim w=63.2u l=63.2u
Cplate_b2 plate_b2 0 64f
Rsw_b2 top_b2 vtop 200
XCfa3_0 top_a3 plate_a3 cap_cmim w=63.2u l=63.2u
XCfa3_1 top_a3 plate_a3 cap_cmim w=63.2u l=63.2u
Cplate_a3 plate_a3 0 64f
Rsw_a3 top_a3 vtop 200
XCfb3_0 top_b3 plate_b3 cap_cmim w=63.2u l=63.2u
XCfb3_1 top_b3 plate_b3 cap_cmim w=63.2u l=63.2u
Cplate_b3 plate_b3 0 64f
Rsw_b3 top_b3 vtop 200

.control
set num_threads=1
set fail = 0

* cell rate at 0.5 mA, picked by the supply
* The slow_cold rate is the need of one cell (design note, VCO). The old 40 MHz
* lay above the capped ceiling, where the search cannot converge.
* Values that outlive an analysis are kept in variables, because a vector
* belongs to the plot of the analysis that made it.
alterparam tpg = 1
tran 1n 10n
let tend = time[length(time)-1]
if tend < 10n*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
let vs = v(vsup)[0]
let half = vs/2
set half = "$&half"
set fcell = 16
set vg = 0.79
if vs < 1.17
  set fcell = 26
  set vg = 0.63
end
if vs > 1.26
  set fcell = 8
  set vg = 0.95
end
let fclk = 4*$fcell
set fclk = "$&fclk"
echo "target_cell_mhz = $fcell"

* vctrl search with the phase generator held in reset, secant on the clk rate
* Edges are counted on the sampled clk before any edge is measured, so that
* no measurement can fail and leave an old value behind.
set va = 0
set fa = 0
set slope = -600
set fnow = 0
set pass = 0
while $pass < 5
  alterparam vset = $vg
  reset
  tran 0.5n 700n 0 0.2n
  let tend = time[length(time)-1]
  if tend < 700n*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt $half
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 300n)) * (nl-1)
  let fn = 0
  if nr > 3.5
    let nlast = floor(nr + 0.5)
    meas tran t1 when v(clk)=$half rise=1 td=300n
    meas tran t2 when v(clk)=$half rise=$&nlast td=300n
    let fn = (nlast-1)/(t2-t1)/1e6
  end
  set fnow = "$&fn"
  echo "search: vctrl $vg clk $fnow MHz"
  let err = abs($fnow/$fclk - 1)
  if err < 0.02
    set pass = 5
  else
    if $fnow > 0
      if $fa > 0
        let dv = $vg - $va
        if abs(dv) > 1e-4
          let sl = ($fnow - $fa)/dv
          set slope = "$&sl"
        end
      end
    end
    set va = $vg
    set fa = $fnow
    let vn = $vg - 0.05
    if $fnow > 0
      let vn = $vg + ($fclk - $fnow)/$slope
    end
    set vg = "$&vn"
    let pn = $pass + 1
    set pass = "$&pn"
  end
end
let err = abs($fnow/$fclk - 1)
if err > 0.05
  echo "error: vctrl search did not reach the 0.5 mA rate"
  set fail = 1
end
echo "vctrl_v = $vg"
echo "clk_mhz = $fnow"

* full run: the precharge count, then whole cell periods
* At slow_cold pre_on falls about 3.3 cell periods after en, because the VCO
* takes some 80 ns to start, so the run holds twelve.
alterparam vset = $vg
alterparam tpg = 20e-9
let tcell = 1/($fcell*1e6)
let tstop = 20e-9 + 12*tcell
set tcell = "$&tcell"
set tstop = "$&tstop"
reset
tran 0.5n $tstop 0 0.2n
let tend = time[length(time)-1]
if tend < $tstop*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
rusage all
let tcell = $tcell

* rising plate edges after the start of the window, counted first
let hi = v(pre_on) gt $half
let nl = length(hi)
let nprefall = mean(((hi[1,nl-1] - hi[0,nl-2]) lt -0.5) * (time[1,nl-1] gt 20n)) * (nl-1)
if nprefall < 0.5
  echo "error: pre_on never falls"
  set fail = 1
end
if $fail = 0
  meas tran tpre when v(pre_on)=$half fall=1 td=20n
  let tw = tpre + 3*tcell
  set cells = ( 0 1 2 3 )
  set sides = ( a b )
  foreach side $sides
    foreach k $cells
      let hi = v(plate_$side$k) gt $half
      let nl = length(hi)
      let nrise = mean(((hi[1,nl-1] - hi[0,nl-2]) gt 0.5) * (time[1,nl-1] gt tw)) * (nl-1)
      if nrise < 2.5
        echo "error: plate_$side$k has fewer than three rising edges in the window"
        set fail = 1
      end
    end
  end
end

if $fail = 0
  * The window starts at a plate_a0 edge and holds two whole cell periods.
  * Each plate's phase is the mean of its two rising edges in the window.
  meas tran t0 when v(plate_a0)=$half rise=1 td=$&tw
  meas tran t0b when v(plate_a0)=$half rise=3 td=$&tw
  let period = (t0b - t0)/2
  let tw0 = t0 - period/16
  let phase = vector(8)*0
  let n = 0
  foreach side $sides
    foreach k $cells
      meas tran te1 when v(plate_$side$k)=$half rise=1 td=$&tw0
      meas tran te2 when v(plate_$side$k)=$half rise=2 td=$&tw0
      let phase[n] = (te1 + te2 - period)/2 - t0
      let n = n + 1
    end
  end

  * sort the eight instants into delivery order
  let i = 0
  while i < 8
    let j = 0
    while j < 7 - i
      if phase[j] > phase[j+1]
        let tmp = phase[j]
        let phase[j] = phase[j+1]
        let phase[j+1] = tmp
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let tedge = vector(9)*0
  let i = 0
  while i < 8
    let tedge[i] = phase[i]
    let i = i + 1
  end
  let tedge[8] = phase[0] + period

  let ideal = period/8
  let worst = 0
  let s = 0
  while s < 8
    let gap = tedge[s+1] - tedge[s]
    let gapns = gap*1e9
    set sn = "$&s"
    echo "spacing_$sn = $&gapns"
    if abs(gap/ideal - 1)*100 > worst
      let worst = abs(gap/ideal - 1)*100
    end
    let s = s + 1
  end
  let cellmhz = 1e-6/period
  let idealns = ideal*1e9
  echo "cell_mhz = $&cellmhz"
  echo "ideal_spacing_ns = $&idealns"
  echo "interleave_err_pct = $&worst"

  * clk duty over the same two cell periods (eight clk periods)
  * The first and the last high time against the mean period, so a drift of
  * the rate cancels.
  meas tran tr1 when v(clk)=$half rise=1 td=$&t0
  meas tran tf1 when v(clk)=$half fall=1 td=$&tr1
  meas tran tf8 when v(clk)=$half fall=8 td=$&tr1
  meas tran tr8 when v(clk)=$half rise=8 td=$&t0
  meas tran tr9 when v(clk)=$half rise=9 td=$&t0
  let tck = (tr9 - tr1)/8
  let duty = ((tf1 - tr1) + (tf8 - tr8))/2/tck*100
  echo "clk_duty_pct = $&duty"
end

if $fail > 0
  echo "interleave bench: FAILED"
end
.endc
.end
