Phase generator at 64 MHz: plate-edge spacing, non-overlap margins, precharge count, en-off order, power
.include ../spice/phase_gen.spice

* The whole-circuit decks' tolerances: at tt the spacing error moved by 0.01
* degrees and the en-off margin by 0.07 ns against the project's 1e-4 and
* 1e-16 C, in a third of the time (design note, simulation)
.option reltol=1e-3 chgtol=1e-15

* supplies: the block alone on vdd, bench stand-ins on their own source
Vdd vsup 0 {vdd}
Rdd vsup vdd 1
Vbench vbsup 0 {vdd}
Rbench vbsup vbench 1

* clk: 64 MHz, 50 % duty, from the same kit buffer that ends the VCO
Vck ck_src 0 pulse(0 {vdd} 3n 150p 150p 7.6625n 15.625n)
Xck clk ck_src vbench 0 sg13g2_buf_2
Cck clk 0 10f

* en: low at the start, high from 100 ns to 640 ns, through 1 kohm
Ven en_src 0 pwl(0 0 100n 0 100.15n {vdd} 640n {vdd} 640.15n 0)
Ren en_src en 1k

Xpg clk en pre_on
+ drv_a0 drv_b0 pon_a0 pon_b0 non_a0 non_b0 plate_a0 plate_b0
+ drv_a1 drv_b1 pon_a1 pon_b1 non_a1 non_b1 plate_a1 plate_b1
+ drv_a2 drv_b2 pon_a2 pon_b2 non_a2 non_b2 plate_a2 plate_b2
+ drv_a3 drv_b3 pon_a3 pon_b3 non_a3 non_b3 plate_a3 plate_b3
+ vdd 0 phase_gen

* precharge level shifter input (5 fF) and 30 fF of wire
Cpre pre_on 0 35f

* plate drivers, each into its flying capacitor, which the switches hold near a
* fixed level during a plate edge; the drv nets carry 5 fF of wire
.include ../spice/cap_driver.spice
Xdrv0 drv_a0 drv_b0 plate_a0 plate_b0 vbench 0 cap_driver
Xdrv1 drv_a1 drv_b1 plate_a1 plate_b1 vbench 0 cap_driver
Xdrv2 drv_a2 drv_b2 plate_a2 plate_b2 vbench 0 cap_driver
Xdrv3 drv_a3 drv_b3 plate_a3 plate_b3 vbench 0 cap_driver
Cpla0 plate_a0 0 12p
Cplb0 plate_b0 0 12p
Cpla1 plate_a1 0 12p
Cplb1 plate_b1 0 12p
Cpla2 plate_a2 0 12p
Cplb2 plate_b2 0 12p
Cpla3 plate_a3 0 12p
Cplb3 plate_b3 0 12p
Cdra0 drv_a0 0 5f
Cdrb0 drv_b0 0 5f
Cdra1 drv_a1 0 5f
Cdrb1 drv_b1 0 5f
Cdra2 drv_a2 0 5f
Cdrb2 drv_b2 0 5f
Cdra3 drv_a3 0 5f
Cdrb3 drv_b3 0 5f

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

.control
set num_threads=1
set fail = 0
tran 0.5n 700n

let vs = v(vdd)[0]
let half = vs/2
let high = 0.9*vs
let low = 0.1*vs
set vs = "$&vs"
set half = "$&half"
set high = "$&high"
set low = "$&low"

* Edges are counted on the sampled waves before any edge is measured, and every
* measured time starts at -1 and is checked, because a failed meas keeps the
* value of the one before. Counts are rounded, because mean times length can
* land just under a whole number.
set cells = ( 0 1 2 3 )
set sides = ( a b )
set nets = ( pon_a pon_b non_a non_b plate_a plate_b drv_a drv_b )
foreach net $nets
  foreach k $cells
    let hi = v($net$k) gt $half
    let nl = length(hi)
    let dh = (hi[1,nl-1] - hi[0,nl-2]) * (time[1,nl-1] gt 450n) * (time[1,nl-1] lt 630n)
    let nrise = floor(mean(dh gt 0.5) * (nl-1) + 0.5)
    let nfall = floor(mean(dh lt -0.5) * (nl-1) + 0.5)
    if nrise < 2
      echo "error: $net$k has no steady rising edges after 450 ns"
      set fail = 1
    end
    if nfall < 2
      echo "error: $net$k has no steady falling edges after 450 ns"
      set fail = 1
    end
  end
end

* idle: en low
let enlow = (time gt 10n) * (time lt 99n)
let outmax = 0
foreach net pon_a pon_b non_a non_b drv_a drv_b
  foreach k $cells
    let m = vecmax(v($net$k) * enlow)
    if m > outmax
      let outmax = m
    end
  end
end
let premin = vecmin(v(pre_on) + vs*(1-enlow))
let outmax_mv = outmax*1e3
echo "outputs_max_en_low_mv = $&outmax_mv"
echo "pre_on_min_en_low_v = $&premin"
if outmax > 0.1*vs
  echo "error: an output is not held low while en is low"
  set fail = 1
end
if premin < 0.9*vs
  echo "error: pre_on is not held high while en is low"
  set fail = 1
end

* precharge count
let hi = v(pre_on) gt $half
let nl = length(hi)
let nprefall = floor(mean(((hi[1,nl-1] - hi[0,nl-2]) lt -0.5) * (time[1,nl-1] gt 100n)) * (nl-1) + 0.5)
if nprefall < 1
  echo "error: pre_on never falls"
  set fail = 1
end
if $fail = 0
  let ten = -1
  let tpre = -1
  meas tran ten when v(en)=$half rise=1
  meas tran tpre when v(pre_on)=$half fall=1 td=100n
  if ten < 0 | tpre < 0
    echo "error: en rise or pre_on fall not measured"
    set fail = 1
  end
end
if $fail = 0
  let hi = v(clk) gt $half
  let nl = length(hi)
  let tk = time[1,nl-1]
  let nedges = floor(mean(((hi[1,nl-1] - hi[0,nl-2]) gt 0.5) * (tk gt ten) * (tk lt tpre)) * (nl-1) + 0.5)
  echo "pre_count_edges = $&nedges"
* done sets on the fourth rising clk edge after en_late releases the counters,
* so an edge inside the en-to-en_late delay may add a fifth.
  if nedges < 4
    echo "error: precharge ends before 4 rising clk edges"
    set fail = 1
  end
  if nedges > 5
    echo "error: precharge lasts more than 5 rising clk edges"
    set fail = 1
  end
  let early = (time gt 100n) * (time lt tpre)
  let preout = 0
  foreach net pon_a pon_b non_a non_b drv_a drv_b
    foreach k $cells
      let m = vecmax(v($net$k) * early)
      if m > preout
        let preout = m
      end
    end
  end
  let preout_mv = preout*1e3
  echo "outputs_max_precharge_mv = $&preout_mv"
  if preout > 0.1*vs
    echo "error: the pump moves before pre_on falls"
    set fail = 1
  end

* the precharge switch must be off before the first output switch closes
  let first_pon = 1
  foreach side $sides
    foreach k $cells
      let m = vecmin(time + (1 - (v(pon_$side$k) gt $half)) + (time lt tpre))
      if m < first_pon
        let first_pon = m
      end
    end
  end
  let pregap = (first_pon - tpre)*1e9
  echo "pre_off_to_first_packet_ns = $&pregap"
end

if $fail = 0
* plate edges: the eight rising edges of a cell period in degrees after plate_a0
  let ta0 = -1
  let ta0next = -1
  meas tran ta0 when v(plate_a0)=$half rise=1 td=450n
  meas tran ta0next when v(plate_a0)=$half rise=2 td=450n
  if ta0 < 0 | ta0next < 0
    echo "error: plate_a0 edges not measured"
    set fail = 1
  end
end
if $fail = 0
  let period = ta0next - ta0
  let slotphase = vector(8)*0 - 1
  foreach side $sides
    foreach k $cells
      let tr = -1
      meas tran tr when v(plate_$side$k)=$half rise=1 td=450n
      if tr < 0
        echo "error: plate_$side$k rise not measured"
        set fail = 1
      end
      let ph = (tr - ta0)/period*360
      let ph = ph - floor(ph/360)*360
      let slot = floor(ph/45 + 0.5)
      let slot = slot - floor(slot/8)*8
      if slotphase[slot] > -1
        echo "error: two plate edges share the slot near $&slot x 45 degrees"
        set fail = 1
      end
      let slotphase[slot] = ph
    end
  end
end
if $fail = 0
  let worst = 0
  foreach s 0 1 2 3 4 5 6 7
    let next = $s + 1 - floor(($s+1)/8)*8
    let gap = slotphase[next] - slotphase[$s]
    let gap = gap - floor(gap/360)*360
    echo "plate_gap_{$s}_deg = $&gap"
    if abs(gap-45) > worst
      let worst = abs(gap-45)
    end
  end
  let cellmhz = 1e-6/period
  echo "cell_freq_mhz = $&cellmhz"
  echo "phase_spacing_err_deg = $&worst"

* non-overlap margins, worst over the four cells and both halves
* A plate starts to move at 10 % or 90 % of vdd and has moved at 50 %.
  let mponoff = 1
  let mponon = 1
  let mnonoff = 1
  let mnonon = 1
  foreach side $sides
    foreach k $cells
      let tcmd = -1
      let tplate = -1
      meas tran tcmd when v(pon_$side$k)=$half fall=1 td=450n
      let tw = tcmd - 5n
      meas tran tplate when v(plate_$side$k)=$high fall=1 td=$&tw
      if tcmd < 0 | tplate < 0
        echo "error: pon_$side$k turn-off edges not measured"
        set fail = 1
      end
      if tplate - tcmd < mponoff
        let mponoff = tplate - tcmd
      end
      let tcmd = -1
      let tplate = -1
      meas tran tcmd when v(pon_$side$k)=$half rise=1 td=450n
      let tw = tcmd - 5n
      meas tran tplate when v(plate_$side$k)=$half rise=1 td=$&tw
      if tcmd < 0 | tplate < 0
        echo "error: pon_$side$k turn-on edges not measured"
        set fail = 1
      end
      if tcmd - tplate < mponon
        let mponon = tcmd - tplate
      end
      let tcmd = -1
      let tplate = -1
      meas tran tcmd when v(non_$side$k)=$half fall=1 td=450n
      let tw = tcmd - 5n
      meas tran tplate when v(plate_$side$k)=$low rise=1 td=$&tw
      if tcmd < 0 | tplate < 0
        echo "error: non_$side$k turn-off edges not measured"
        set fail = 1
      end
      if tplate - tcmd < mnonoff
        let mnonoff = tplate - tcmd
      end
      let tcmd = -1
      let tplate = -1
      meas tran tcmd when v(non_$side$k)=$half rise=1 td=450n
      let tw = tcmd - 5n
      meas tran tplate when v(plate_$side$k)=$half fall=1 td=$&tw
      if tcmd < 0 | tplate < 0
        echo "error: non_$side$k turn-on edges not measured"
        set fail = 1
      end
      if tcmd - tplate < mnonon
        let mnonon = tcmd - tplate
      end
    end
  end
end
if $fail = 0
  let mponoff = mponoff*1e9
  let mponon = mponon*1e9
  let mnonoff = mnonoff*1e9
  let mnonon = mnonon*1e9
  echo "margin_pon_off_ns = $&mponoff"
  echo "margin_pon_on_ns = $&mponon"
  echo "margin_non_off_ns = $&mnonoff"
  echo "margin_non_on_ns = $&mnonon"
  if mponoff < 0.8
    echo "error: an output switch command falls less than 0.8 ns before its plate"
    set fail = 1
  end
  if mnonoff < 0.8
    echo "error: a charge switch command falls less than 0.8 ns before its plate"
    set fail = 1
  end
  if mponon < 0
    echo "error: an output switch command rises before its plate"
    set fail = 1
  end
  if mnonon < 0
    echo "error: a charge switch command rises before its plate"
    set fail = 1
  end

* plate edges of the stand-in, for reference
  meas tran tp10 when v(plate_a0)=$low rise=1 td=450n
  meas tran tp90 when v(plate_a0)=$high rise=1 td=450n
  let edge = (tp90 - tp10)*1e9
  echo "plate_rise_ns = $&edge"

* power over two whole cell periods
  let tend = ta0 + 2*period
  meas tran idd avg i(vdd) from=ta0 to=tend
  let pw = -idd*$vs*1e6
  echo "power_uw = $&pw"
end

* en falling: every command is off before the first plate starts to drop,
* and everything is low again 20 ns later
let enlow = (v(en) lt $half) * (time gt 600n)
let tenf = vecmin(time + (1 - enlow))
let after = time gt tenf
let last_on = tenf
foreach net pon_a pon_b non_a non_b
  foreach k $cells
    let m = vecmax(time * (v($net$k) gt $half) * after)
    if m > last_on
      let last_on = m
    end
  end
end
let first_drop = 1
foreach side $sides
  foreach k $cells
    let hi = v(plate_$side$k) gt $high
    let nl = length(hi)
    let fell = ((hi[0,nl-2] - hi[1,nl-1]) gt 0.5) * (time[1,nl-1] gt tenf)
    let m = vecmin(time[1,nl-1] + (1 - fell))
    if m < first_drop
      let first_drop = m
    end
  end
end
let settled = time gt (tenf + 20n)
let offmax = 0
foreach net pon_a pon_b non_a non_b drv_a drv_b plate_a plate_b
  foreach k $cells
    let m = vecmax(v($net$k) * settled)
    if m > offmax
      let offmax = m
    end
  end
end
let preoff = vecmin(v(pre_on) + vs*(1-settled))
let offmax_mv = offmax*1e3
echo "outputs_max_en_off_mv = $&offmax_mv"
echo "pre_on_min_en_off_v = $&preoff"
if tenf > 0.5
  echo "error: en never falls"
  set fail = 1
end
if first_drop > 0.5
  echo "error: no plate drops after en falls"
  set fail = 1
end
if tenf < 0.5 & first_drop < 0.5
  let moff = (first_drop - last_on)*1e9
  echo "margin_en_off_ns = $&moff"
  if moff < 0.8
    echo "error: a command is on less than 0.8 ns before the plates drop after en falls"
    set fail = 1
  end
end
if offmax > 0.1*vs
  echo "error: an output is not low 20 ns after en falls"
  set fail = 1
end
if preoff < 0.9*vs
  echo "error: pre_on is not high 20 ns after en falls"
  set fail = 1
end

if $fail > 0
  echo "phase_gen bench: FAILED"
end
.endc
.end
