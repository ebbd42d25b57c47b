VCO rate against vctrl, stop point, clamp, power
.include ../spice/vco.spice
.include ../spice/bias.spice

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vbsup vbsup 0 {vdd}
Rbsup vbsup vbias 1

* bias block, also loaded by the OTA tail
Xbias nbias vbias 0 bias
XMtail tail nbias 0 0 sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vtail tail 0 0.3

* en: rises at the start through 1 kohm, or after 300 ns in the start test
.param tenrise=0
Ven en_src 0 pwl(0 0 {tenrise+1p} 0 {tenrise+151p} {vdd})
Ren en_src en 1k

* vctrl: the OTA output is about 100 kohm with the compensation capacitor
* It may start from vset+vpre and step to vset at tpre.
.param vset=0 vpre=0 tpre=1n
Vctl vctl_src 0 pwl(0 {vset+vpre} {tpre} {vset+vpre} {tpre+100n} {vset})
Rctl vctl_src vctrl 100k
Cctl vctrl 0 5p

Xvco vctrl en clk nbias vdd 0 vco

* clk load estimate: two counter clock pins and an inverter (20 fF) and 20 fF of wire
Cclk clk 0 40f

* start from the state that en low leaves behind
.ic v(vctrl)={vset+vpre} v(xvco.ring1)={vdd} v(xvco.ring2)=0 v(xvco.ring3)={vdd}
+ v(xvco.pstarve)={vdd} v(xvco.nstarve)=0

.control
set num_threads=1
set fail = 0

* Edges are counted on the sampled clk before any edge is measured, so that
* no measurement can fail and leave an old value behind, and every transient
* that stops early fails the bench.
* Runs near the stop cap the step at 0.1 ns. With 1 ns steps they stop with
* "timestep too small" once the divider toggles on a slow ring.

* rate sweep
set vlist = ( 0 0.2 0.35 0.5 0.6 0.7 0.8 0.9 1.0 )
set vname = ( _0v00 _0v20 _0v35 _0v50 _0v60 _0v70 _0v80 _0v90 _1v00 )
set flist = ( )
set nv = 0
foreach vv $vlist
  alterparam vset = $vv
  reset
  tran 0.1n 700n uic
  let tend = time[length(time)-1]
  if tend < 700n*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 400n)) * (nl-1)
  let fr = 0
  if nr >= 11
    meas tran t1 when v(clk)=0.6 rise=1 td=400n
    meas tran t2 when v(clk)=0.6 rise=11 td=400n
    let fr = 10/(t2-t1)/1e6
  else
    * slow point: a longer window
    tran 0.5n 6u 0 0.1n uic
    let tend = time[length(time)-1]
    if tend < 6u*0.999
      echo "error: transient stopped at $&tend s"
      set fail = 1
    end
    let ck = v(clk) gt 0.6
    let nl = length(ck)
    let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 2u)) * (nl-1)
    let fr = 0
    if nr >= 4
      meas tran t1 when v(clk)=0.6 rise=1 td=2u
      meas tran t2 when v(clk)=0.6 rise=4 td=2u
      let fr = 3/(t2-t1)/1e6
    end
  end
  set flist = ( $flist "$&fr" )
  let nn = $nv + 1
  set nv = "$&nn"
  echo "freq_mhz_at$vname[$nv] = $&fr"
end
let vs0 = v(vsup)[0]
set vsupply = "$&vs0"

* last running sweep point
let vlo = 0
let k = 1
while k <= $nv
  set ka = "$&k"
  if $flist[$ka] > 0
    let vlo = $vlist[$ka]
  end
  let k = k + 1
end
set vlo = "$&vlo"

* clamp: bench source at vdd
alterparam vset = $vsupply
reset
tran 1n 4u 0 0.1n uic
let tend = time[length(time)-1]
if tend < 4u*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
meas tran vclamp avg v(vctrl) from=3.5u to=4u
let ck = v(clk) gt 0.6
let nl = length(ck)
let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 2u)) * (nl-1)
echo "clamp_v = $&vclamp"
if nr > 0
  echo "error: ring still runs at the clamp"
  set fail = 1
end
set vhi = "$&vclamp"
set vclamp = "$&vclamp"

* stop point: bisection between the last running sweep point and the clamp
* Every point is reached with the ring running, as the loop reaches it:
* vctrl starts at 0.5 V and steps onto the point at 0.5 us, settled to a few
* mV by 3.5 us. A point counts as stopped with no clk edge from 3.5 us to
* 7.5 us, which would show any rate above 0.25 MHz, far below the 0.1 mA rate
* at every corner. A ring that starts parked stops at a lower vctrl, because
* XKEEP holds it there.
alterparam tpre = 0.5e-6
set it = 0
while $it < 6
  let vmid = ($vlo+$vhi)/2
  set vmid = "$&vmid"
  let vpre = 0.5 - vmid
  set vpre = "$&vpre"
  alterparam vset = $vmid
  alterparam vpre = $vpre
  reset
  tran 1n 7.5u 0 0.1n uic
  let tend = time[length(time)-1]
  if tend < 7.5u*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 3.5u)) * (nl-1)
  if nr > 0
    set vlo = $vmid
  else
    set vhi = $vmid
  end
  let itn = $it + 1
  set it = "$&itn"
end
set vstop = $vhi

* The reported stop must hold with vctrl itself there, and with the ring
* arriving at it running: vctrl starts at 0.5 V and steps onto the stop at
* 1 us, settled to a few mV by 4 us. Any edge from 4 us to 10 us fails.
let vpre = 0.5 - $vstop
set vpre = "$&vpre"
alterparam vset = $vstop
alterparam vpre = $vpre
alterparam tpre = 1e-6
reset
tran 1n 10u 0 0.1n uic
let tend = time[length(time)-1]
if tend < 10u*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
let ck = v(clk) gt 0.6
let nl = length(ck)
let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 4u)) * (nl-1)
meas tran vstopchk avg v(vctrl) from=4u to=10u
meas tran iclst avg i(Vctl) from=4u to=10u
let iclamp_stop = -iclst*1e9
echo "edges_at_stop = $&nr"
echo "stop_v = $&vstopchk"
echo "clamp_na_at_stop = $&iclamp_stop"
if nr > 0
  echo "error: clk still has edges at the reported stop"
  set fail = 1
end
let margin = $vclamp - vstopchk
echo "clamp_above_stop_v = $&margin"
alterparam vpre = 0
alterparam tpre = 1e-9

* just below the stop the rate must be small and nonzero
let vb = $vstop - 0.02
set vb = "$&vb"
alterparam vset = $vb
reset
tran 2n 12u 0 0.1n uic
let tend = time[length(time)-1]
if tend < 12u*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
let ck = v(clk) gt 0.6
let nl = length(ck)
let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 4u)) * (nl-1)
let fb = 0
if nr >= 2
  meas tran t1 when v(clk)=0.6 rise=1 td=4u
  meas tran t2 when v(clk)=0.6 rise=2 td=4u
  let fb = 1/(t2-t1)/1e6
else
  echo "error: no steady rate 20 mV below stop_v"
  set fail = 1
end
echo "freq_mhz_20mv_below_stop = $&fb"
let fbelow = fb

* the stop point closes the sweep when the last point still runs
if $flist[$nv] > 0
  set vlist = ( $vlist $vstop )
  set flist = ( $flist 0 )
  let nn = $nv + 1
  set nv = "$&nn"
end

* gain over the operating range: 30 MHz up to 200 MHz, or 90 % of the rate at 0.35 V if lower
let ftop = 0.9*$flist[3]
if ftop > 200
  let ftop = 200
end
let v30 = -1
let vtop = -1
let kmin = 1e9
let kmax = 0
let k = 1
while k < $nv
  set ka = "$&k"
  let kb1 = k + 1
  set kb = "$&kb1"
  let va = $vlist[$ka]
  let vb = $vlist[$kb]
  let fa = $flist[$ka]
  let fb = $flist[$kb]
  if fb > fa*1.01 + 0.1
    echo "error: rate rises with vctrl between $&va V and $&vb V"
    set fail = 1
  end
  if fa >= ftop
    if fb < ftop
      let vtop = va + (ftop-fa)*(vb-va)/(fb-fa)
    end
  end
  if fa >= 30
    if fb < 30
      let v30 = va + (30-fa)*(vb-va)/(fb-fa)
    end
  end
  let k = k + 1
end
let k = 1
while k < $nv
  set ka = "$&k"
  let kb1 = k + 1
  set kb = "$&kb1"
  let va = $vlist[$ka]
  let vb = $vlist[$kb]
  let fa = $flist[$ka]
  let fb = $flist[$kb]
  if fa > 30
    if fb < ftop
      let slope = (fa-fb)/(vb-va)
      if fa > ftop
        let slope = (ftop-fb)/(vb-vtop)
      end
      if fb < 30
        let slope = (fa-30)/(v30-va)
      end
      if slope < kmin
        let kmin = slope
      end
      if slope > kmax
        let kmax = slope
      end
    end
  end
  let k = k + 1
end
let kvco = 0
if v30 > 0
  if vtop > 0
    let kvco = (ftop-30)/(v30-vtop)
  end
end
if kvco = 0
  echo "error: operating range not crossed in the sweep"
  set fail = 1
end
echo "kvco_mhz_per_v = $&kvco"
echo "kvco_min_mhz_per_v = $&kmin"
echo "kvco_max_mhz_per_v = $&kmax"

* cliff at the stop
* The ring must slow down to the stop no faster than the mean gain over the
* operating range, or light loads fall between a fast rate and none and the
* loop bang-bangs.
let fcliff = 0.02*kvco
echo "freq_limit_mhz_20mv_below_stop = $&fcliff"
if fbelow > fcliff
  echo "error: rate drops abruptly to zero at the stop"
  set fail = 1
end

* rate at the OTA bottom against the 0.5 mA need, 160 MHz at slow_cold, plus 10 %
if $flist[3] < 176
  echo "error: rate at vctrl 0.35 V below 176 MHz"
  set fail = 1
end

* vctrl for 64 MHz
let vp = -1
let kp = 500
let k = 1
while k < $nv
  set ka = "$&k"
  let kb1 = k + 1
  set kb = "$&kb1"
  let fa = $flist[$ka]
  let fb = $flist[$kb]
  if fa >= 64
    if fb < 64
      let vp = $vlist[$ka] + (64-fa)*($vlist[$kb]-$vlist[$ka])/(fb-fa)
      let kp = (fa-fb)/($vlist[$kb]-$vlist[$ka])
    end
  end
  let k = k + 1
end
if vp < 0
  echo "error: 64 MHz not crossed in the sweep"
  set fail = 1
  let vp = 0.6
end
set vp = "$&vp"
set kp = "$&kp"

* power at 64 MHz, with one secant step on vctrl
set pass = 0
while $pass < 2
  alterparam vset = $vp
  reset
  tran 0.1n 1u uic
  let tend = time[length(time)-1]
  if tend < 1u*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 500n)) * (nl-1)
  let fp = 64
  let t1 = 500n
  let t2 = 1u
  if nr >= 21
    meas tran t1 when v(clk)=0.6 rise=1 td=500n
    meas tran t2 when v(clk)=0.6 rise=21 td=500n
    let fp = 20/(t2-t1)/1e6
  else
    echo "error: no steady clk at the power point"
    set fail = 1
  end
  let vpn = $vp + (fp-64)/$kp
  set vp = "$&vpn"
  let pn = $pass + 1
  set pass = "$&pn"
  if abs(fp-64) < 2
    set pass = 2
  end
end
meas tran isup avg i(vsup) from=t1 to=t2
let pw = -isup*$vsupply*1e6
echo "power_uw = $&pw"
echo "power_freq_mhz = $&fp"

* clk duty over ten periods at the power point
* The high times of the first and the tenth period are averaged against the
* mean of those ten periods, so a slow drift of the rate cancels.
let duty = 0
if nr >= 21
  meas tran tf1 when v(clk)=0.6 fall=1 td=$&t1
  meas tran tf10 when v(clk)=0.6 fall=10 td=$&t1
  meas tran tr10 when v(clk)=0.6 rise=10 td=500n
  meas tran tr11 when v(clk)=0.6 rise=11 td=500n
  let duty = ((tf1-t1) + (tf10-tr10))/2/((tr11-t1)/10)*100
end
echo "clk_duty_pct = $&duty"
if abs(duty-50) > 1
  echo "error: clk duty off 50 % by more than 1 %"
  set fail = 1
end

* en: low for 300 ns, then high with the source at the OTA bottom
alterparam vset = 0.35
alterparam tenrise = 300e-9
reset
tran 0.2n 900n uic
let tend = time[length(time)-1]
if tend < 900n*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
meas tran clkmax max v(clk) from=20n to=299n
meas tran venlow find v(vctrl) at=299n
meas tran ienlow avg i(vsup) from=250n to=299n
let ck = v(clk) gt 0.6
let nl = length(ck)
let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 300n)) * (nl-1)
let tst = -1
let fen = 0
if nr >= 15
  meas tran tstart when v(clk)=0.6 rise=1 td=300n
  meas tran t1 when v(clk)=0.6 rise=5 td=300n
  meas tran t2 when v(clk)=0.6 rise=15 td=300n
  let fen = 10/(t2-t1)/1e6
  let tst = (tstart-300e-9)*1e9
else
  echo "error: ring did not start and run after en rose"
  set fail = 1
end
let ien = -ienlow*1e6
echo "clk_max_en_low_v = $&clkmax"
echo "vctrl_en_low_v = $&venlow"
echo "supply_ua_en_low = $&ien"
echo "start_ns = $&tst"
echo "freq_mhz_after_start = $&fen"
if clkmax > 0.1
  echo "error: clk not held low with en low"
  set fail = 1
end

rusage all

if $fail > 0
  echo "vco bench: FAILED"
end
.endc
.end
