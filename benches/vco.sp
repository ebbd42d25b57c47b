VCO rate against vctrl, stop point, clamp, power
.include ../spice/vco.spice
.include ../spice/bias.spice

* The decks' charge tolerance with the project's reltol: at tt the ceiling read
* 0.3 % lower and the stop and clamp the same against 1e-16 C, in two thirds of
* the time. reltol 1e-3 read the rates 1 % low and stopped three transients
* (design note, simulation).
.option chgtol=1e-15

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
* It may start from vset+vpre and step to vset at tpre. The source overshoots
* by the step for ln(2) RC, so vctrl reaches vset then instead of settling over
* several RC. The block's own capacitance on vctrl only makes it arrive from
* below. The ceiling run also steps the source by vstep at tstep.
.param vset=0 vpre=0 tpre=1n vstep=0 tstep=1
.param rout=100k cout=5p tkick={rout*cout*0.693}
Vctl vctl_src 0 pwl(0 {vset+vpre} {tpre} {vset+vpre} {tpre+1n} {vset-vpre}
+ {tpre+tkick} {vset-vpre} {tpre+tkick+1n} {vset} {tstep} {vset} {tstep+1n} {vset+vstep})
Rctl vctl_src vctrl {rout}
Cctl vctrl 0 {cout}

Xvco vctrl en clk nbias vdd 0 vco

* clk load estimate: two counter clock pins and an inverter (20 fF) and 20 fF of wire
Cclk clk 0 40f

* The operating point is taken with en low and vctrl held at its .ic value,
* so every run starts parked with the bias references settled.
.ic v(vctrl)={vset+vpre} v(xvco.ring1)={vdd} v(xvco.ring2)=0 v(xvco.ring3)={vdd}
+ v(xvco.pstarve)={vdd} v(xvco.nstarve)=0

.control
set num_threads=1
set fail = 0
save clk vctrl vsup xvco.ring1 xvco.ring2 i(vsup) i(vctl)

* Edges are counted on the sampled clk before any edge is measured, so that
* no measurement can fail and leave an old value behind, and every transient
* that stops early fails the bench. A count is a mean times a length and can
* come out a hair below a whole number, so it is compared with half-integers.
* The long runs cap the step at 2 ns. A ring started with much longer steps
* can settle at its unstable balance point and read as stopped.

* rate sweep
* Below the ceiling the rate settles to 1 % about 30 ns after the first clk
* edge. At the ceiling nstarve kicks the gate of XCEIL when en rises, and the
* rate runs 1 to 2 % fast for about 100 ns, so three to five periods are taken
* from 150 ns. Slower points get a longer run. The points are closer where
* the rate bends into the ceiling.
set vlist = ( 0 0.35 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1.0 )
set vname = ( _0v00 _0v35 _0v45 _0v50 _0v55 _0v60 _0v65 _0v70 _0v75 _0v80 _0v90 _1v00 )
set flist = ( )
set nv = 0
foreach vv $vlist
  alterparam vset = $vv
  reset
  tran 0.1n 230n 0 0.2n
  let tend = time[length(time)-1]
  if tend < 230n*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 150n)) * (nl-1)
  let fr = 0
  if nr > 5.5
    meas tran t1 when v(clk)=0.6 rise=1 td=150n
    meas tran t2 when v(clk)=0.6 rise=6 td=150n
    let fr = 5/(t2-t1)/1e6
  end
  if nr > 3.5
    if nr < 5.5
      meas tran t1 when v(clk)=0.6 rise=1 td=150n
      meas tran t2 when v(clk)=0.6 rise=4 td=150n
      let fr = 3/(t2-t1)/1e6
    end
  else
    * slow point: a longer run, two or three periods after 150 ns
    tran 1n 700n 0 0.2n
    let tend = time[length(time)-1]
    if tend < 700n*0.999
      echo "error: transient stopped at $&tend s"
      set fail = 1
    end
    let ck = v(clk) gt 0.6
    let nl = length(ck)
    let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 150n)) * (nl-1)
    let fr = 0
    if nr > 3.5
      meas tran t1 when v(clk)=0.6 rise=1 td=150n
      meas tran t2 when v(clk)=0.6 rise=4 td=150n
      let fr = 3/(t2-t1)/1e6
    else
      if nr > 2.5
        meas tran t1 when v(clk)=0.6 rise=1 td=150n
        meas tran t2 when v(clk)=0.6 rise=3 td=150n
        let fr = 2/(t2-t1)/1e6
      end
    end
  end
  set flist = ( $flist "$&fr" )
  let nn = $nv + 1
  set nv = "$&nn"
  echo "freq_mhz_at$vname[$nv] = $&fr"
end
let vs0 = v(vsup)[0]
set vsupply = "$&vs0"

* last running sweep point, and the last one at 20 MHz or more, where the
* stop runs start the ring
let vlo = 0
let vr = 0
let k = 1
while k <= $nv
  set ka = "$&k"
  if $flist[$ka] > 0
    let vlo = $vlist[$ka]
  end
  if $flist[$ka] >= 20
    let vr = $vlist[$ka]
  end
  let k = k + 1
end
set vlo = "$&vlo"
set vrun = "$&vr"

* clamp: bench source at vdd
alterparam vset = $vsupply
reset
tran 1n 4u 0 2n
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
set vclamp = "$&vclamp"

* stop point: bisection of the source between the last running sweep point
* and vdd, where vctrl sits at the clamp
* Every point is reached with the ring running, as the loop reaches it: the
* ring starts at the last sweep point with 20 MHz or more, and vctrl steps
* onto the point at 0.25 us. A point counts as stopped with no clk transition from 1.5 us to
* 3.5 us, which would show any rate above 0.25 MHz, far below the 0.1 mA rate
* at every corner. A ring that starts parked stops at a lower vctrl, because
* XKEEP holds it there.
alterparam tpre = 0.25e-6
set vhi = $vsupply
set it = 0
while $it < 6
  let vmid = ($vlo+$vhi)/2
  set vmid = "$&vmid"
  let vpre = $vrun - vmid
  set vpre = "$&vpre"
  alterparam vset = $vmid
  alterparam vpre = $vpre
  reset
  tran 1n 3.5u 0 2n
  let tend = time[length(time)-1]
  if tend < 3.5u*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let ed = abs(ck[1,nl-1] - ck[0,nl-2]) gt 0.5
  let npre = mean(ed * (time[1,nl-1] lt 0.25u)) * (nl-1)
  let nr = mean(ed * (time[1,nl-1] gt 1.5u)) * (nl-1)
  if npre < 1.5
    echo "error: ring not running before the step to $vmid V"
    set fail = 1
  end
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
* arriving at it running. Any clk transition from 2 us to 6 us fails, and so
* does vctrl still moving by more than 2 mV there.
let vpre = $vrun - $vstop
set vpre = "$&vpre"
alterparam vset = $vstop
alterparam vpre = $vpre
reset
tran 1n 6u 0 2n
let tend = time[length(time)-1]
if tend < 6u*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
let ck = v(clk) gt 0.6
let nl = length(ck)
let nr = mean((abs(ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 2u)) * (nl-1)
meas tran vstopchk avg v(vctrl) from=2u to=6u
meas tran vstopmin min v(vctrl) from=2u to=6u
meas tran vstopmax max v(vctrl) from=2u to=6u
meas tran iclst avg i(Vctl) from=2u to=6u
meas tran ring1park avg v(xvco.ring1) from=5u to=6u
meas tran ring2park avg v(xvco.ring2) from=5u to=6u
meas tran isupstop avg i(vsup) from=5u to=6u
let iclamp_stop = -iclst*1e9
let isup_stop = -isupstop*1e6
let vspread = (vstopmax - vstopmin)*1e3
echo "edges_at_stop = $&nr"
echo "stop_v = $&vstopchk"
echo "stop_vctrl_spread_mv = $&vspread"
echo "clamp_na_at_stop = $&iclamp_stop"
echo "ring1_parked_v = $&ring1park"
echo "ring2_parked_v = $&ring2park"
echo "supply_ua_at_stop = $&isup_stop"
if nr > 0
  echo "error: clk still has edges at the reported stop"
  set fail = 1
end
if vspread > 2
  echo "error: vctrl not settled at the reported stop"
  set fail = 1
end
let margin = $vclamp - vstopchk
echo "clamp_above_stop_v = $&margin"

* just below the stop the rate must be small and nonzero, arriving running
* Near the stop the clamp already sinks current through the source resistor,
* so the source is set for vctrl 20 mV below stop_v by secant steps. A rate
* under 1 MHz gets a longer run.
let vtgt = vstopchk - 0.02
let vsrc = vtgt + ($vstop - vstopchk)
set vtgt = "$&vtgt"
set vstopc = "$&vstopchk"
set vb = "$&vsrc"
set pass = 0
while $pass < 3
  let vpre = $vrun - $vb
  set vpre = "$&vpre"
  alterparam vset = $vb
  alterparam vpre = $vpre
  reset
  tran 1n 3.5u 0 2n
  let tend = time[length(time)-1]
  if tend < 3.5u*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  meas tran vbelow avg v(vctrl) from=1.5u to=3.5u
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 1.5u)) * (nl-1)
  let fb = 0
  if nr > 1.5
    meas tran t1 when v(clk)=0.6 rise=1 td=1.5u
    meas tran t2 when v(clk)=0.6 rise=2 td=1.5u
    let fb = 1/(t2-t1)/1e6
  end
  set vbel = "$&vbelow"
  let pn = $pass + 1
  set pass = "$&pn"
  if abs(vbelow - $vtgt) < 2m
    set pass = 3
  else
    if $pass < 3
      let dvdsrc = ($vstopc - vbelow)/($vstop - $vb)
      let vsrc = $vb + ($vtgt - vbelow)/dvdsrc
      set vb = "$&vsrc"
    end
  end
end
* A point further below only makes the check harder.
let vbmiss = ($vbel - $vtgt)*1e3
if vbmiss > 2
  echo "error: vctrl $&vbmiss mV above the point 20 mV below stop_v"
  set fail = 1
end
if nr < 1.5
  tran 2n 12u 0 2n
  let tend = time[length(time)-1]
  if tend < 12u*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 4u)) * (nl-1)
  if nr > 1.5
    meas tran t1 when v(clk)=0.6 rise=1 td=4u
    meas tran t2 when v(clk)=0.6 rise=2 td=4u
    let fb = 1/(t2-t1)/1e6
  else
    echo "error: no steady rate 20 mV below stop_v"
    set fail = 1
  end
end
echo "vctrl_20mv_below_stop_v = $vbel"
echo "freq_mhz_20mv_below_stop = $&fb"
let fbelow = fb
alterparam vpre = 0
alterparam tpre = 1e-9

* The rate curve ends at the stop. A stopped sweep point beyond it would
* stretch the last segment and understate the gain near the stop.
set vcurve = ( )
set fcurve = ( )
set nc = 0
let k = 1
while k <= $nv
  set ka = "$&k"
  if $flist[$ka] > 0
    set vcurve = ( $vcurve $vlist[$ka] )
    set fcurve = ( $fcurve $flist[$ka] )
    let nn = $nc + 1
    set nc = "$&nn"
  end
  let k = k + 1
end
set vcurve = ( $vcurve $vstop )
set fcurve = ( $fcurve 0 )
let nn = $nc + 1
set nc = "$&nn"

* gain over the operating range: 30 MHz up to 200 MHz, or 90 % of the rate at 0.35 V if lower
let ftop = 0.9*$flist[2]
if ftop > 200
  let ftop = 200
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
  if fb > fa*1.01 + 0.1
    echo "error: rate rises with vctrl between $&va V and $&vb V"
    set fail = 1
  end
  let k = k + 1
end
let v30 = -1
let vtop = -1
let kmin = 1e9
let kmax = 0
let k = 1
while k < $nc
  set ka = "$&k"
  let kb1 = k + 1
  set kb = "$&kb1"
  let va = $vcurve[$ka]
  let vb = $vcurve[$kb]
  let fa = $fcurve[$ka]
  let fb = $fcurve[$kb]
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
while k < $nc
  set ka = "$&k"
  let kb1 = k + 1
  set kb = "$&kb1"
  let va = $vcurve[$ka]
  let vb = $vcurve[$kb]
  let fa = $fcurve[$ka]
  let fb = $fcurve[$kb]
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

* ceiling
* vctrl sits at 0 V until the limit has settled, then the source steps to the
* OTA's lowest output (0.35 V) through 10 kohm. Each rate is taken over the
* last 200 ns of its part of the run.
alterparam vset = 0
alterparam vpre = 0
alterparam rout = 10k
alterparam tstep = 400e-9
alterparam vstep = 0.35
reset
tran 0.1n 800n 0 0.2n
let tend = time[length(time)-1]
if tend < 800n*0.999
  echo "error: transient stopped at $&tend s"
  set fail = 1
end
let ck = v(clk) gt 0.6
let nl = length(ck)
let ed = (ck[1,nl-1] - ck[0,nl-2]) gt 0.5
let tk = time[1,nl-1]
let nc0 = mean(ed * (tk gt 200n) * (tk lt 400n)) * (nl-1)
let nc1 = mean(ed * (tk gt 600n)) * (nl-1)
let fceil = 0
let fbot = 0
if nc0 > 2.5
  let nlast = floor(nc0 + 0.5)
  meas tran t1 when v(clk)=0.6 rise=1 td=200n
  meas tran t2 when v(clk)=0.6 rise=$&nlast td=200n
  let fceil = (nlast-1)/(t2-t1)/1e6
end
if nc1 > 2.5
  let nlast = floor(nc1 + 0.5)
  meas tran t1 when v(clk)=0.6 rise=1 td=600n
  meas tran t2 when v(clk)=0.6 rise=$&nlast td=600n
  let fbot = (nlast-1)/(t2-t1)/1e6
end
meas tran vbot avg v(vctrl) from=600n to=800n
echo "ceiling_mhz = $&fceil"
echo "freq_mhz_at_ota_bottom = $&fbot"
echo "vctrl_ota_bottom_v = $&vbot"
if fceil = 0
  echo "error: no steady rate at vctrl 0 V"
  set fail = 1
end
* The OTA can only hold the ceiling if its lowest output already reaches it.
if fbot < 0.97*fceil
  echo "error: rate at vctrl 0.35 V more than 3 % below the ceiling"
  set fail = 1
end
alterparam rout = 100k
alterparam tstep = 1
alterparam vstep = 0

* vctrl for 64 MHz
let vp = -1
let kp = 500
let k = 1
while k < $nc
  set ka = "$&k"
  let kb1 = k + 1
  set kb = "$&kb1"
  let fa = $fcurve[$ka]
  let fb = $fcurve[$kb]
  if fa >= 64
    if fb < 64
      let vp = $vcurve[$ka] + (64-fa)*($vcurve[$kb]-$vcurve[$ka])/(fb-fa)
      let kp = (fa-fb)/($vcurve[$kb]-$vcurve[$ka])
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

* power at 64 MHz over ten periods from 100 ns, with one secant step on vctrl
set pass = 0
while $pass < 2
  alterparam vset = $vp
  reset
  tran 0.1n 330n 0 0.2n
  let tend = time[length(time)-1]
  if tend < 330n*0.999
    echo "error: transient stopped at $&tend s"
    set fail = 1
  end
  let ck = v(clk) gt 0.6
  let nl = length(ck)
  let nr = mean(((ck[1,nl-1] - ck[0,nl-2]) gt 0.5) * (time[1,nl-1] gt 100n)) * (nl-1)
  let fp = 64
  let t1 = 100n
  let t2 = 330n
  if nr > 10.5
    meas tran t1 when v(clk)=0.6 rise=1 td=100n
    meas tran t2 when v(clk)=0.6 rise=11 td=100n
    let fp = 10/(t2-t1)/1e6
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

* clk duty over the same ten periods
* The high times of the first and the tenth period are averaged against the
* mean of those ten periods, so a slow drift of the rate cancels.
let duty = 0
if nr > 10.5
  meas tran tf1 when v(clk)=0.6 fall=1 td=$&t1
  meas tran tf10 when v(clk)=0.6 fall=10 td=$&t1
  meas tran tr10 when v(clk)=0.6 rise=10 td=100n
  let duty = ((tf1-t1) + (tf10-tr10))/2/((t2-t1)/10)*100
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
tran 0.2n 900n 0 0.2n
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
if nr > 14.5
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
