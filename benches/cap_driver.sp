cap_driver: both plate drivers into 12 pF flying capacitors at a 16 MHz cell rate
.include ../spice/cap_driver.spice

.param period=62.5n
.param width={0.45*period}

* supplies
vsupply supply 0 {vdd}
rvin supply vin_s 1
vvin vin_s vin 0
rvdd supply vdd 1

* phase commands from kit buffers, as phase_gen drives them
vphase_a pa 0 pulse(0 {vdd} 2n 150p 150p {width} {period})
vphase_b pb 0 pulse(0 {vdd} {2n+period/2} 150p 150p {width} {period})
rpa pa pa_r 1k
rpb pb pb_r 1k
xbufa in_a pa_r vdd 0 sg13g2_buf_1
xbufb in_b pb_r vdd 0 sg13g2_buf_1
c_in_a in_a 0 5f
c_in_b in_b 0 5f

x1 in_a in_b plate_a plate_b vin 0 cap_driver

* plate sense inputs of phase_gen, one kit input each
xsense_a sense_a plate_a vdd 0 sg13g2_inv_1
xsense_b sense_b plate_b vdd 0 sg13g2_inv_1

* flying capacitors, 2 x 6 pF each, their own charge measured in vcap_a and vcap_b
vcap_a plate_a bot_a 0
xfa1 top_a bot_a cap_cmim w=63.2u l=63.2u
xfa2 top_a bot_a cap_cmim w=63.2u l=63.2u
vcap_b plate_b bot_b 0
xfb1 top_b bot_b cap_cmim w=63.2u l=63.2u
xfb2 top_b bot_b cap_cmim w=63.2u l=63.2u
* bottom-plate parasitic, 8 aF/um2 of 7990 um2, counted as driver energy
c_bot_a plate_a 0 64f
c_bot_b plate_b 0 64f

* top plates to vin through about one switch resistance (330 ohm)
xra top_a vin 0 rhigh w=4u l=0.9u
xrb top_b vin 0 rhigh w=4u l=0.9u

.control
set num_threads=1
save v(in_a) v(plate_a) v(plate_b) i(vvin) i(vcap_a) i(vcap_b) v(vin)
tran 0.5n 260n

* third cycle, after the start-up transient
* energy_pj covers both plates of the cell for one cycle
let t0 = 2n + 2*62.5n
let t1 = t0 + 62.5n
meas tran vin_mean avg v(vin) from=$&t0 to=$&t1
meas tran q_in integ i(vvin) from=$&t0 to=$&t1
* charge into each bottom plate while it is high
let th = t0 + 0.45*62.5n
meas tran q_a integ i(vcap_a) from=$&t0 to=$&th
let tb0 = t0 + 31.25n
let tb1 = tb0 + 0.45*62.5n
meas tran q_b integ i(vcap_b) from=$&tb0 to=$&tb1

let vhi = vin_mean*0.9
let vlo = vin_mean*0.1
let vmid = vin_mean*0.5
let vmid_in = vin_mean*0.5
meas tran t_r10 when v(plate_a)=$&vlo rise=3
meas tran t_r90 when v(plate_a)=$&vhi rise=3
meas tran t_f90 when v(plate_a)=$&vhi fall=3
meas tran t_f10 when v(plate_a)=$&vlo fall=3
meas tran t_in_r when v(in_a)=$&vmid_in rise=3
meas tran t_pl_r when v(plate_a)=$&vmid rise=3
meas tran t_in_f when v(in_a)=$&vmid_in fall=3
meas tran t_pl_f when v(plate_a)=$&vmid fall=3

if t_f10 > 0 and t_pl_f > 0 and q_a > 0 and q_b > 0
  let energy_pj = (q_in - q_a - q_b)*vin_mean*1e12
  let rise_ns = (t_r90 - t_r10)*1e9
  let fall_ns = (t_f10 - t_f90)*1e9
  let delay_rise = t_pl_r - t_in_r
  let delay_fall = t_pl_f - t_in_f
  let delay_ns = delay_rise*1e9
  if delay_fall > delay_rise
    let delay_ns = delay_fall*1e9
  end
  let flying_energy_pj = (q_a + q_b)*vin_mean*1e12
  echo "energy_pj = $&energy_pj"
  echo "flying_energy_pj = $&flying_energy_pj"
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "error: a plate edge or plate charge was not found"
end
.endc
.end
