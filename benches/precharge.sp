precharge: power-up ramp at 0.5 mA, then turn-off and leakage at 2.64 V
.include ../spice/precharge.spice

* power-up instance, pre_on follows vdd
vramp supply 0 pwl(0 0 10u {vdd})
rvin supply vin1 1
rvdd supply vdd1 1
rpre vdd1 pre_in1 1k
xbuf1 pre_on1 pre_in1 vdd1 0 sg13g2_buf_1
x1 vin1 vout1 pre_on1 vdd1 0 precharge
vprobe vout1 out1 0

* output capacitor, 15 x 8.0 pF, bottom plates on vss
xc1 out1 0 cap_cmim w=73u l=73u
xc2 out1 0 cap_cmim w=73u l=73u
xc3 out1 0 cap_cmim w=73u l=73u
xc4 out1 0 cap_cmim w=73u l=73u
xc5 out1 0 cap_cmim w=73u l=73u
xc6 out1 0 cap_cmim w=73u l=73u
xc7 out1 0 cap_cmim w=73u l=73u
xc8 out1 0 cap_cmim w=73u l=73u
xc9 out1 0 cap_cmim w=73u l=73u
xc10 out1 0 cap_cmim w=73u l=73u
xc11 out1 0 cap_cmim w=73u l=73u
xc12 out1 0 cap_cmim w=73u l=73u
xc13 out1 0 cap_cmim w=73u l=73u
xc14 out1 0 cap_cmim w=73u l=73u
xc15 out1 0 cap_cmim w=73u l=73u

* 0.5 mA sink, softened below 0.2 V so it never pulls vout under vss
bload out1 0 i = 0.5m*tanh(v(out1)/0.05)

* turn-off instance
* pre_on falls at 11 us with vout at vin, then vout is pulled to 2.64 V
* through 10 kohm. A switch left half on holds vout near vin and fails
* the leakage figure by about 100 uA.
rvin2 supply vin2s 1
vleak vin2s vin2 0
rvdd2 supply vdd2 1
vpre2 pre_src2 0 pwl(0 0 10u {vdd} 11u {vdd} 11.0002u 0)
rpre2 pre_src2 pre_in2 1k
xbuf2 pre_on2 pre_in2 vdd2 0 sg13g2_buf_1
x2 vin2 vout2 pre_on2 vdd2 0 precharge
vhigh high 0 pwl(0 0 12u 0 13u 2.64)
rhigh high vout2 10k
c_vout2 vout2 0 10p

* settling target, 0.3 V under the final vin
vtarget target 0 {vdd-0.3}

.control
set num_threads=1
save v(target) v(vin1) v(out1) i(vprobe) v(x1.gate) v(x1.well) i(vleak) v(vout2) v(x2.gate) v(x2.well)
tran 10n 18u

meas tran settle_time when v(out1)=v(target) rise=1
meas tran vin_end avg v(vin1) from=13.5u to=14u
meas tran vout_end avg v(out1) from=13.5u to=14u
meas tran iload_end avg i(vprobe) from=13.5u to=14u
meas tran ileak avg i(vleak) from=17u to=18u
meas tran vout_off avg v(vout2) from=17u to=18u

if settle_time > 0 and iload_end > 0.4m
  let settle_us = settle_time*1e6
  let r_on_ohm = (vin_end - vout_end)/iload_end
  * current out of the block into vin counts as leakage
  let leak_na = -ileak*1e9
  echo "r_on_ohm = $&r_on_ohm"
  echo "settle_us = $&settle_us"
  echo "leak_na = $&leak_na"
  echo "off_vout_v = $&vout_off"
else
  echo "error: vout never came within 0.3 V of vin at 0.5 mA"
end
.endc
.end
