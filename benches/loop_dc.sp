Loop DC: vfb - vref at which the OTA holds the VCO at the 0.1 mA and 0.5 mA rates
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/vco.spice

* The decks' charge tolerance with the project's reltol, as in the vco bench:
* the 0.1 mA offset moved by under 0.001 mV against 1e-16 C at tt and
* slow_cold, in 0.63 and 0.69 of the time (design note, simulation).
.option chgtol=1e-15

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

Xbias nbias vdd 0 bias

* loop as in the top level: vfb to the positive input, vref to the negative
.param vfbset=0.8
Vref ref_src 0 {vref}
Rref ref_src vref 10k
Vfb fb_src 0 {vfbset}
Rfb fb_src vfb 10k
Xota vfb vref vctrl nbias vdd 0 ota
XRcomp vctrl comp 0 rppd w=0.5u l=21.5u b=3
XCcomp comp 0 cap_cmim w=63.2u l=63.2u
Cvctrl vctrl 0 20f
Xvco vctrl en_loop clk nbias vdd 0 vco
Cclk clk 0 40f

* rate fit: a second VCO on a bench source
* vctrl starts at 0.5 V and steps onto the point at 100 ns, so the ring arrives
* running as in the loop. 10 kohm settles it by 500 ns.
.param vset=0.7 vpre=0
Vctl vctl_src 0 pwl(0 {vset+vpre} 100n {vset+vpre} 200n {vset})
Rctl vctl_src vctrl_fit 10k
Cctl vctrl_fit 0 5p
Xvco_fit vctrl_fit en_fit clk_fit nbias vdd 0 vco
Cclk_fit clk_fit 0 40f

* Only one VCO runs at a time, so the other is parked with its en low.
.param enloop=0 enfit=1
Venloop en_loop 0 {enloop*vdd}
Venfit en_fit 0 {enfit*vdd}

* flying capacitor of one cell (two units) on a 1 V/us ramp, for the MIM corner
Vtest ctest 0 pwl(0 0 400n 0.4)
XCt0 ctest 0 cap_cmim w=63.2u l=63.2u
XCt1 ctest 0 cap_cmim w=63.2u l=63.2u

.ic v(vctrl_fit)={vset+vpre} v(xvco_fit.ring1)={vdd} v(xvco_fit.ring2)=0 v(xvco_fit.ring3)={vdd}
+ v(xvco_fit.pstarve)={vdd} v(xvco_fit.nstarve)=0
+ v(xvco.ring1)={vdd} v(xvco.ring2)=0 v(xvco.ring3)={vdd} v(vctrl)={vdd} v(comp)={vdd}

.control
set num_threads=1
set fail = 0

* flying capacitance of the corner
* Values that outlive an analysis are kept in variables, because a vector
* belongs to the plot of the analysis that made it.
tran 1n 400n 0 0.1n uic
let tend = time[length(time)-1]
if tend < 400n*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
let vs = v(vsup)[0]
let half = vs/2
set half = "$&half"
meas tran ict avg i(Vtest) from=100n to=300n
let cfly = -ict/1e6
let cflypf = cfly*1e12
echo "c_fly_pf = $&cflypf"

* cell rate at 0.1 mA and 0.5 mA with 2.0 V out, clk at four times that
let f01 = 4*1e-4/(8*cfly*(2*vs - 2.0))/1e6
let f05 = 5*f01
let vg0 = vs - 0.35
set ftarget = ( "$&f01" "$&f05" )
set vg = "$&vg0"
echo "clk_mhz_target_0p1ma = $&f01"
echo "clk_mhz_target_0p5ma = $&f05"

* vctrl for each rate, secant on the clk rate of the fitted VCO
* Edges are counted on the sampled clk before any edge is measured, so that
* no measurement can fail and leave an old value behind.
set vtarget = ( )
set tags = ( at_0p1ma at_0p5ma )
set ri = 0
foreach fgoal $ftarget
  let rn = $ri + 1
  set ri = "$&rn"
  let tst = 500e-9 + 8/($fgoal*1e6)
  set tstop = "$&tst"
  set va = 0
  set fa = 0
  set slope = -500
  set fnow = 0
  set vfast = 0
  set vslow = 0
  set ffast = 0
  set fslow = 0
  set pass = 0
  while $pass < 8
    let vp = 0.5 - $vg
    set vp = "$&vp"
    alterparam vset = $vg
    alterparam vpre = $vp
    reset
    tran 1n $tstop 0 0.1n uic
    let tend = time[length(time)-1]
    if tend < $tstop*0.999
      echo "error: transient stopped at $&tend s"
      set fail = 1
    end
    let ck = v(clk_fit) gt $half
    let nl = length(ck)
    let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 500n)) * (nl-1)
    let fn = 0
    if nr > 3.5
      let nlast = floor(nr + 0.5)
      meas tran t1 when v(clk_fit)=$half rise=1 td=500n
      meas tran t2 when v(clk_fit)=$half rise=$&nlast td=500n
      let fn = (nlast-1)/(t2-t1)/1e6
    end
    set fnow = "$&fn"
    echo "search: vctrl $vg clk $fnow MHz for $fgoal MHz"
    let err = abs($fnow/$fgoal - 1)
    if err < 0.01
      set pass = 8
    else
      * Below its lowest running rate the ring parks, so the search keeps a
      * bracket and falls back to halving it when the slow end has no rate.
      if $fnow > $fgoal
        set vfast = $vg
        set ffast = $fnow
      else
        set vslow = $vg
        set fslow = $fnow
      end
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
      let vn = $vg - 0.03
      if $fnow > 0
        let vn = $vg + ($fgoal - $fnow)/$slope
      end
      if $vfast > 0
        if $vslow > 0
          let vn = ($vfast + $vslow)/2
          if $fslow > 0
            let vn = $vfast + ($fgoal - $ffast)*($vslow - $vfast)/($fslow - $ffast)
          end
        end
      end
      set vg = "$&vn"
      let pn = $pass + 1
      set pass = "$&pn"
    end
  end
  let err = abs($fnow/$fgoal - 1)
  if err > 0.03
    echo "error: vctrl search missed $fgoal MHz"
    set fail = 1
  end
  meas tran iin avg i(Vctl) from=500n to=$tstop
  let ina = -iin*1e9
  echo "vctrl_$tags[$ri]_v = $vg"
  echo "clk_mhz_$tags[$ri] = $fnow"
  echo "vctrl_input_na_$tags[$ri] = $&ina"
  set vtarget = ( $vtarget $vg )
  let vnext = $vg - 0.1
  set vg = "$&vnext"
end
rusage all

* DC transfer of the loop: vfb swept, the VCO on the OTA output with en high
* The sweep starts at vfb = 1.0 V, with vctrl at its bottom, because an upward
* sweep loses the DC solution through the ring's balance point near 0.9 V at
* slow_cold.
* The parked fit VCO's source goes back to its start value: left at the last
* search point (0.5 V at slow_cold) its floating control branch stopped the
* operating point there.
alterparam enloop = 1
alterparam enfit = 0
alterparam vset = 0.7
alterparam vpre = 0
reset
destroy all
dc Vfb 1.0 0.7 -0.1m
let off = (v(vfb) - v(vref))*1e3
let vmin = vecmin(v(vctrl))
let vmax = vecmax(v(vctrl))
echo "vctrl_dc_min_v = $&vmin"
echo "vctrl_dc_max_v = $&vmax"
if $fail = 0
  let v01 = $vtarget[1]
  let v05 = $vtarget[2]
  if v01 > vmax
    echo "error: the OTA cannot hold vctrl at the 0.1 mA rate"
    set fail = 1
  end
  if v05 < vmin
    echo "error: the OTA cannot hold vctrl at the 0.5 mA rate"
    set fail = 1
  end
end
if $fail = 0
  let off01 = 1e6
  let off05 = 1e6
  meas dc off01 find off when v(vctrl)=$&v01
  meas dc off05 find off when v(vctrl)=$&v05
  if abs(off01) > 1e5
    echo "error: no offset at the 0.1 mA rate"
    set fail = 1
  end
  if abs(off05) > 1e5
    echo "error: no offset at the 0.5 mA rate"
    set fail = 1
  end
  let offdiff = off05 - off01
  echo "offset_0p1ma_mv = $&off01"
  echo "offset_0p5ma_mv = $&off05"
  echo "offset_change_mv = $&offdiff"
end
rusage all

if $fail > 0
  echo "loop_dc bench: FAILED"
end
.endc
.end
