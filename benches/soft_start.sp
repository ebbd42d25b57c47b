soft_start: lift of vfb at en, the target against time, and the leakage once done
.include ../spice/bias.spice
.include ../spice/fb_divider.spice
.include ../spice/ota.spice
.include ../spice/soft_start.spice

* Supplies from zero, en released at 1 us once the divider has settled
.param t_en=1u
Vsupply vdd_s 0 pwl(0 0 20n {vdd})
Rvdd vdd_s vdd 1
Vref vref_s 0 pwl(0 0 20n {vref})
Rref vref_s vref 10k
Ven en_s 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
Ren en_s en 1k
Rtrim3 vdd_s trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* Output held at vin, as the precharge leaves it
* With vout fixed, vfb less its final value is the injected current through the
* divider alone, so the target can be read from vfb. The leakage is read here,
* where the source sees more drain bias than in regulation. The VCO is left out:
* a ring running at its ceiling for 5 us made this bench cost half an hour, and
* its gate load on vctrl does not reach vfb.
Vout vout_s 0 pwl(0 0 20n {vdd})
Rout vout_s vout 1k

* Loop front end as in the top level
Xbias nbias vdd 0 bias
Xdivider vout vfb trim0 trim1 trim2 trim3 vdd 0 fb_divider
Xota vfb vref vctrl nbias vdd 0 ota
XRcomp vctrl comp 0 rppd w=0.5u l=21.5u b=3
XCcomp comp 0 cap_cmim w=63.2u l=63.2u
Cvctrl vctrl 0 20f
Cvfb vfb 0 10f

* Current probe, a wire
Vinject inject vfb 0
Xsoft en inject vdd 0 soft_start

* Copy with the output held at 2.0 V, as in regulation
* Once the loop has caught up, vfb sits at vref, the source has less drain bias
* and the OTA input pair is balanced, which sets the capacitance on vfb. The
* target against time is read from this copy.
Vout_reg vout_reg_s 0 pwl(0 0 20n 2.0)
Rout_reg vout_reg_s vout_reg 1k
Xdivider_reg vout_reg vfb_reg trim0 trim1 trim2 trim3 vdd 0 fb_divider
Xota_reg vfb_reg vref vctrl_reg nbias vdd 0 ota
XRcomp_reg vctrl_reg comp_reg 0 rppd w=0.5u l=21.5u b=3
XCcomp_reg comp_reg 0 cap_cmim w=63.2u l=63.2u
Cvctrl_reg vctrl_reg 0 20f
Cvfb_reg vfb_reg 0 10f
Xsoft_reg en vfb_reg vdd 0 soft_start

.control
set num_threads=1
save v(vfb) v(vout) v(vref) i(vinject) v(vfb_reg) v(vout_reg)
tran 1n 6u 0 5n uic
rusage all
set fail = 0

* A run that stopped early fails here, before any figure is printed
let nt = length(time)
let tend = time[nt-1]
if tend < 5.99e-6
  echo "error: the transient stopped at $&tend s"
  echo "soft_start bench: FAILED"
  quit 1
end

let t_en = 1e-6
meas tran vref_v avg v(vref) from=5.5u to=6u

* lift at en, output at vin
* The target is the output at which vfb would equal vref with the present lift,
* vout + (vref - vfb) / ratio, where ratio is the divider's own.
meas tran vfb_en find v(vfb) at=0.99u
meas tran vout_en find v(vout) at=0.99u
meas tran inject_en find i(vinject) at=0.99u
meas tran vfb_done avg v(vfb) from=5.5u to=6u
meas tran vout_done avg v(vout) from=5.5u to=6u
let ratio = vfb_done/vout_done
let target_en = vout_en + (vref_v - vfb_en)/ratio
let lift_mv = (vfb_en - vfb_done)*1e3
let inject_ua = inject_en*1e6
echo "vfb_lift_mv = $&lift_mv"
echo "inject_at_en_ua = $&inject_ua"
echo "target_at_en_v = $&target_en"

* target against time, output at 2.0 V
meas tran vfb_reg_done avg v(vfb_reg) from=5.5u to=6u
meas tran vout_reg_done avg v(vout_reg) from=5.5u to=6u
let ratio_reg = vfb_reg_done/vout_reg_done
let target = v(vout_reg) + (vref_v - v(vfb_reg))/ratio_reg
let target_final = vout_reg_done + (vref_v - vfb_reg_done)/ratio_reg
echo "target_final_v = $&target_final"
meas tran vfb_250 find v(vfb_reg) at=1.25u
let target_250 = vout_reg_done + (vref_v - vfb_250)/ratio_reg
echo "target_250ns_v = $&target_250"
meas tran vfb_500 find v(vfb_reg) at=1.5u
let target_500 = vout_reg_done + (vref_v - vfb_500)/ratio_reg
echo "target_500ns_v = $&target_500"
meas tran vfb_750 find v(vfb_reg) at=1.75u
let target_750 = vout_reg_done + (vref_v - vfb_750)/ratio_reg
echo "target_750ns_v = $&target_750"
meas tran vfb_1000 find v(vfb_reg) at=2u
let target_1000 = vout_reg_done + (vref_v - vfb_1000)/ratio_reg
echo "target_1000ns_v = $&target_1000"
meas tran vfb_1250 find v(vfb_reg) at=2.25u
let target_1250 = vout_reg_done + (vref_v - vfb_1250)/ratio_reg
echo "target_1250ns_v = $&target_1250"
meas tran vfb_1500 find v(vfb_reg) at=2.5u
let target_1500 = vout_reg_done + (vref_v - vfb_1500)/ratio_reg
echo "target_1500ns_v = $&target_1500"

* settling, as the last sample still short by 1 % or 0.1 %
let after = time gt t_en
let short = (target_final - target)/target_final
let t_1pct = vecmax(time*(short gt 0.01)*after)
let t_01pct = vecmax(time*(short gt 0.001)*after)
let settle_1pct_us = (t_1pct - t_en)*1e6
let settle_01pct_us = (t_01pct - t_en)*1e6
let above_mv = (vecmax(target*after) - target_final)*1e3
echo "target_1pct_us = $&settle_1pct_us"
echo "target_0p1pct_us = $&settle_01pct_us"
echo "target_above_final_mv = $&above_mv"

* leakage once done, as a shift of the output
* Its size either way is the figure. The upper string turns it into an output
* error through the same resistance that the lift at en sees.
meas tran leak avg i(vinject) from=5.5u to=6u
let r_tap = (vfb_en - vfb_done)/inject_en
let leak_na = abs(leak)*1e9
let leak_out_mv = abs(leak)*r_tap/ratio*1e3
echo "leak_na = $&leak_na"
echo "leak_output_mv = $&leak_out_mv"

* checks
if inject_en < 0.1e-6
  echo "error: less than 0.1 uA flows into vfb at en"
  set fail = 1
end
if target_en > vout_en + 0.2
  echo "error: the target starts more than 0.2 V above vin, so the pump starts at its ceiling"
  set fail = 1
end
if t_1pct lt t_en
  echo "error: the target is never short by 1 % after en"
  set fail = 1
end
if t_01pct > 5.5e-6
  echo "error: the target is still short by 0.1 % at 4.5 us after en"
  set fail = 1
end
if $fail > 0
  echo "soft_start bench: FAILED"
  quit 1
end
.endc
.end
