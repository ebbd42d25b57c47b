switch_charge: one switch cell and its plate driver against a held 2.0 V output
.include ../spice/switch_cell.spice
.include ../spice/cap_driver.spice

* The whole-circuit decks' tolerances: at tt the charge-end voltage moved by
* 0.1 mV and the hv stress by 11 mV against the project's 1e-4 and 1e-16 C, in
* a quarter of the time (design note, simulation)
.option reltol=1e-3 chgtol=1e-15

.param period=20n
.param reservoir_side=21.6u
.param boost_side=12u

* supplies
vsupply supply 0 {vdd}
rvin supply vin_s 1
vvin vin_s vin 0
rvdd supply vdd_s 1
vvdd vdd_s vdd 0
rlogic supply vdd_logic 1

* held output, 2.0 V behind 10 ohm with the 120 pF bank (15 x 8.0 pF, bottom plates on vss)
vhold hold 0 2.0
rhold hold vout 10
xco1 vout 0 cap_cmim w=73u l=73u
xco2 vout 0 cap_cmim w=73u l=73u
xco3 vout 0 cap_cmim w=73u l=73u
xco4 vout 0 cap_cmim w=73u l=73u
xco5 vout 0 cap_cmim w=73u l=73u
xco6 vout 0 cap_cmim w=73u l=73u
xco7 vout 0 cap_cmim w=73u l=73u
xco8 vout 0 cap_cmim w=73u l=73u
xco9 vout 0 cap_cmim w=73u l=73u
xco10 vout 0 cap_cmim w=73u l=73u
xco11 vout 0 cap_cmim w=73u l=73u
xco12 vout 0 cap_cmim w=73u l=73u
xco13 vout 0 cap_cmim w=73u l=73u
xco14 vout 0 cap_cmim w=73u l=73u
xco15 vout 0 cap_cmim w=73u l=73u

* current probes
vprobe_a out_a vout 0
vprobe_b out_b vout 0
vprobe_supply vout vout_cell 0

* command fixture on its own vdd
* It stands in for phase_gen, so its power is left out of p_in_uw.
vclock clock 0 pulse(0 {vdd} 0.5n 150p 150p {period/2-150p} {period})
rclock clock clock_r 1k
xbuf_phase phase clock_r vdd_logic 0 sg13g2_buf_1
xinv_phase phase_n phase vdd_logic 0 sg13g2_inv_1
* three delay cells give about 1.2 ns of non-overlap at tt
xdelay_a1 phase_a1 phase vdd_logic 0 sg13g2_dlygate4sd3_1
xdelay_a2 phase_a2 phase_a1 vdd_logic 0 sg13g2_dlygate4sd3_1
xdelay_a3 in_a phase_a2 vdd_logic 0 sg13g2_dlygate4sd3_1
xdelay_b1 phase_b1 phase_n vdd_logic 0 sg13g2_dlygate4sd3_1
xdelay_b2 phase_b2 phase_b1 vdd_logic 0 sg13g2_dlygate4sd3_1
xdelay_b3 in_b phase_b2 vdd_logic 0 sg13g2_dlygate4sd3_1
xpon_a pon_a phase plate_a vdd_logic 0 sg13g2_and2_1
xpon_b pon_b phase_n plate_b vdd_logic 0 sg13g2_and2_1
* non = (NOT phase) AND (NOT plate) in one gate
xnon_a non_a phase plate_a vdd_logic 0 sg13g2_nor2_1
xnon_b non_b phase_n plate_b vdd_logic 0 sg13g2_nor2_1
c_in_a in_a 0 5f
c_in_b in_b 0 5f
c_pon_a pon_a 0 5f
c_pon_b pon_b 0 5f
c_non_a non_a 0 5f
c_non_b non_b 0 5f

* cell under test
x1 top_a top_b out_a out_b well_a well_b gn_a gn_b kick_a kick_b vin vout_cell vdd 0 pon_a pon_b non_a non_b switch_cell
x2 in_a in_b plate_a plate_b vin 0 cap_driver

* flying capacitors, 2 x 6 pF each, with 8 aF/um2 of bottom-plate parasitic
xfa1 top_a plate_a cap_cmim w=63.2u l=63.2u
xfa2 top_a plate_a cap_cmim w=63.2u l=63.2u
xfb1 top_b plate_b cap_cmim w=63.2u l=63.2u
xfb2 top_b plate_b cap_cmim w=63.2u l=63.2u
c_plate_a plate_a 0 64f
c_plate_b plate_b 0 64f

* well reservoirs (0.70 pF) and boost capacitors (0.22 pF)
xra well_a 0 cap_cmim w={reservoir_side} l={reservoir_side}
xrb well_b 0 cap_cmim w={reservoir_side} l={reservoir_side}
xba gn_a kick_a cap_cmim w={boost_side} l={boost_side}
xbb gn_b kick_b cap_cmim w={boost_side} l={boost_side}
c_kick_a kick_a 0 {8e-18*boost_side*boost_side*1e12}
c_kick_b kick_b 0 {8e-18*boost_side*boost_side*1e12}

* start near steady state: phase low, A charging, B delivering
.ic v(vout)=2.0 v(vout_cell)=2.0 v(out_a)=2.0 v(out_b)=2.0
.ic v(top_a)={vdd} v(plate_a)=0 v(well_a)=2.0 v(gn_a)={vdd+1.8} v(kick_a)=2.0
.ic v(top_b)={2*vdd-0.15} v(plate_b)={vdd} v(well_b)={2*vdd-0.15} v(gn_b)={vdd} v(kick_b)=0

.control
set num_threads=1
define vmax(p, q) (p + q + abs(p - q))/2
save v(gn_a) v(gn_b) v(kick_a) v(kick_b) v(non_a) v(non_b) v(out_a) v(out_b) v(pon_a) v(pon_b) v(top_a) v(top_b) v(vin) v(vout) v(well_a) v(well_b) v(x1.kick_shift_a) v(x1.kick_shift_a_n) v(x1.kick_shift_b) v(x1.kick_shift_b_n) v(x1.kick_stage_a) v(x1.kick_stage_b) v(x1.non_a_n) v(x1.non_b_n) v(x1.gp_a) v(x1.gp_b) v(x1.pon_a_n) v(x1.pon_b_n) v(x1.shift_a) v(x1.shift_a_n) v(x1.shift_b) v(x1.shift_b_n) v(x1.stage1_a) v(x1.stage1_b) v(x1.stage2_a) v(x1.stage2_b) v(phase) v(in_a) v(in_b) v(plate_a) v(plate_b) v(vdd) i(vvin) i(vvdd) i(vprobe_a) i(vprobe_b) i(vprobe_supply)

* 50 MHz run
let period = 20n
let t_end = 40*period
let t_start = t_end - 10*period
tran 0.5n $&t_end

let vhalf = 0.5*v(vdd)[0]
meas tran vin_mean avg v(vin) from=$&t_start to=$&t_end
meas tran vout_mean avg v(vout) from=$&t_start to=$&t_end
let i_net = i(vprobe_a) + i(vprobe_b) - i(vprobe_supply)
meas tran i_cell avg i_net from=$&t_start to=$&t_end

* reverse charge
let i_a_back = (abs(i(vprobe_a)) - i(vprobe_a))/2
let i_b_back = (abs(i(vprobe_b)) - i(vprobe_b))/2
let i_a_fwd = (abs(i(vprobe_a)) + i(vprobe_a))/2
let i_b_fwd = (abs(i(vprobe_b)) + i(vprobe_b))/2
meas tran q_a_back integ i_a_back from=$&t_start to=$&t_end
meas tran q_b_back integ i_b_back from=$&t_start to=$&t_end
meas tran q_a_fwd integ i_a_fwd from=$&t_start to=$&t_end
meas tran q_b_fwd integ i_b_fwd from=$&t_start to=$&t_end

* top plates when the charge command falls
meas tran top_a_end find v(top_a) when v(non_a)=$&vhalf fall=last
meas tran top_b_end find v(top_b) when v(non_b)=$&vhalf fall=last
meas tran vin_a_end find v(vin) when v(non_a)=$&vhalf fall=last
meas tran vin_b_end find v(vin) when v(non_b)=$&vhalf fall=last

* output-switch gate when the driver input falls, just before the plate follows
let droop_a = v(well_a) - v(x1.gp_a)
let droop_b = v(well_b) - v(x1.gp_b)
let below_a = vmax(vmax(v(well_a), v(top_a)), v(out_a)) - v(x1.gp_a)
let below_b = vmax(vmax(v(well_b), v(top_b)), v(out_b)) - v(x1.gp_b)
meas tran droop_a_end find droop_a when v(in_a)=$&vhalf fall=last
meas tran droop_b_end find droop_b when v(in_b)=$&vhalf fall=last
meas tran below_a_end find below_a when v(in_a)=$&vhalf fall=last
meas tran below_b_end find below_b when v(in_b)=$&vhalf fall=last

* hv gate stress, every gate against its drain and source
let stress = 0*v(vin)
let stress = vmax(stress, abs(v(x1.gp_a)-v(out_a)))
let stress = vmax(stress, abs(v(x1.gp_a)-v(top_a)))
let stress = vmax(stress, abs(v(x1.stage1_a)-v(well_a)))
let stress = vmax(stress, abs(v(x1.stage1_a)-v(top_a)))
let stress = vmax(stress, abs(v(x1.stage2_a)-v(well_a)))
let stress = vmax(stress, abs(v(x1.stage2_a)-v(vout)))
let stress = vmax(stress, abs(v(pon_a)-v(x1.shift_a)))
let stress = vmax(stress, abs(v(pon_a)))
let stress = vmax(stress, abs(v(x1.pon_a_n)-v(x1.shift_a_n)))
let stress = vmax(stress, abs(v(x1.pon_a_n)))
let stress = vmax(stress, abs(v(x1.shift_a_n)-v(x1.shift_a)))
let stress = vmax(stress, abs(v(x1.shift_a_n)-v(well_a)))
let stress = vmax(stress, abs(v(x1.shift_a)-v(x1.shift_a_n)))
let stress = vmax(stress, abs(v(x1.shift_a)-v(well_a)))
let stress = vmax(stress, abs(v(x1.shift_a_n)-v(x1.stage1_a)))
let stress = vmax(stress, abs(v(x1.shift_a_n)))
let stress = vmax(stress, abs(v(x1.stage1_a)-v(x1.stage2_a)))
let stress = vmax(stress, abs(v(x1.stage1_a)))
let stress = vmax(stress, abs(v(x1.stage2_a)-v(x1.gp_a)))
let stress = vmax(stress, abs(v(x1.stage2_a)))
let stress = vmax(stress, abs(v(gn_a)-v(vin)))
let stress = vmax(stress, abs(v(gn_a)-v(top_a)))
let stress = vmax(stress, abs(v(kick_a)-v(vin)))
let stress = vmax(stress, abs(v(kick_a)-v(gn_a)))
let stress = vmax(stress, abs(v(non_a)-v(x1.kick_shift_a_n)))
let stress = vmax(stress, abs(v(non_a)))
let stress = vmax(stress, abs(v(x1.non_a_n)-v(x1.kick_shift_a)))
let stress = vmax(stress, abs(v(x1.non_a_n)))
let stress = vmax(stress, abs(v(x1.kick_shift_a)-v(x1.kick_shift_a_n)))
let stress = vmax(stress, abs(v(x1.kick_shift_a)-v(top_b)))
let stress = vmax(stress, abs(v(x1.kick_shift_a_n)-v(x1.kick_shift_a)))
let stress = vmax(stress, abs(v(x1.kick_shift_a_n)-v(top_b)))
let stress = vmax(stress, abs(v(x1.kick_shift_a)-v(x1.kick_stage_a)))
let stress = vmax(stress, abs(v(x1.kick_shift_a)))
let stress = vmax(stress, abs(v(x1.kick_stage_a)-v(kick_a)))
let stress = vmax(stress, abs(v(x1.kick_stage_a)-v(top_b)))
let stress = vmax(stress, abs(v(x1.non_a_n)-v(kick_a)))
let stress = vmax(stress, abs(v(x1.gp_b)-v(out_b)))
let stress = vmax(stress, abs(v(x1.gp_b)-v(top_b)))
let stress = vmax(stress, abs(v(x1.stage1_b)-v(well_b)))
let stress = vmax(stress, abs(v(x1.stage1_b)-v(top_b)))
let stress = vmax(stress, abs(v(x1.stage2_b)-v(well_b)))
let stress = vmax(stress, abs(v(x1.stage2_b)-v(vout)))
let stress = vmax(stress, abs(v(pon_b)-v(x1.shift_b)))
let stress = vmax(stress, abs(v(pon_b)))
let stress = vmax(stress, abs(v(x1.pon_b_n)-v(x1.shift_b_n)))
let stress = vmax(stress, abs(v(x1.pon_b_n)))
let stress = vmax(stress, abs(v(x1.shift_b_n)-v(x1.shift_b)))
let stress = vmax(stress, abs(v(x1.shift_b_n)-v(well_b)))
let stress = vmax(stress, abs(v(x1.shift_b)-v(x1.shift_b_n)))
let stress = vmax(stress, abs(v(x1.shift_b)-v(well_b)))
let stress = vmax(stress, abs(v(x1.shift_b_n)-v(x1.stage1_b)))
let stress = vmax(stress, abs(v(x1.shift_b_n)))
let stress = vmax(stress, abs(v(x1.stage1_b)-v(x1.stage2_b)))
let stress = vmax(stress, abs(v(x1.stage1_b)))
let stress = vmax(stress, abs(v(x1.stage2_b)-v(x1.gp_b)))
let stress = vmax(stress, abs(v(x1.stage2_b)))
let stress = vmax(stress, abs(v(gn_b)-v(vin)))
let stress = vmax(stress, abs(v(gn_b)-v(top_b)))
let stress = vmax(stress, abs(v(kick_b)-v(vin)))
let stress = vmax(stress, abs(v(kick_b)-v(gn_b)))
let stress = vmax(stress, abs(v(non_b)-v(x1.kick_shift_b_n)))
let stress = vmax(stress, abs(v(non_b)))
let stress = vmax(stress, abs(v(x1.non_b_n)-v(x1.kick_shift_b)))
let stress = vmax(stress, abs(v(x1.non_b_n)))
let stress = vmax(stress, abs(v(x1.kick_shift_b)-v(x1.kick_shift_b_n)))
let stress = vmax(stress, abs(v(x1.kick_shift_b)-v(top_a)))
let stress = vmax(stress, abs(v(x1.kick_shift_b_n)-v(x1.kick_shift_b)))
let stress = vmax(stress, abs(v(x1.kick_shift_b_n)-v(top_a)))
let stress = vmax(stress, abs(v(x1.kick_shift_b)-v(x1.kick_stage_b)))
let stress = vmax(stress, abs(v(x1.kick_shift_b)))
let stress = vmax(stress, abs(v(x1.kick_stage_b)-v(kick_b)))
let stress = vmax(stress, abs(v(x1.kick_stage_b)-v(top_a)))
let stress = vmax(stress, abs(v(x1.non_b_n)-v(kick_b)))
meas tran stress_max max stress from=$&t_start to=$&t_end

if i_cell > 0 and q_a_fwd > 0 and q_b_fwd > 0 and top_a_end > 0 and top_b_end > 0 and below_a_end > -10 and below_b_end > -10 and droop_a_end > -10 and droop_b_end > -10
  let cell_current_ma = i_cell*1e3
  let cell_resistance_ohm = (2*vin_mean - vout_mean)/i_cell
  let top_charge_end_mv = (top_a_end - vin_a_end)*1e3
  let top_b_mv = (top_b_end - vin_b_end)*1e3
  if top_b_mv < top_charge_end_mv
    let top_charge_end_mv = top_b_mv
  end
  let reverse_charge_pct = 100*(q_a_back + q_b_back)/(q_a_fwd + q_b_fwd)
  let hv_stress_v = stress_max
  let gate_droop_v = vmax(droop_a_end, droop_b_end)
  let gate_below_highest_v = vmax(below_a_end, below_b_end)
  echo "cell_current_ma = $&cell_current_ma"
  echo "cell_resistance_ohm = $&cell_resistance_ohm"
  echo "top_charge_end_mv = $&top_charge_end_mv"
  echo "reverse_charge_pct = $&reverse_charge_pct"
  echo "hv_stress_v = $&hv_stress_v"
  echo "gate_droop_v = $&gate_droop_v"
  echo "gate_below_highest_v = $&gate_below_highest_v"
else
  echo "error: the 50 MHz run gave no usable current, plate or gate figure"
end

* 16 MHz run for power
alterparam period=62.5n
reset
let period = 62.5n
let t_end = 20*period
let t_start = t_end - 8*period
tran 0.5n $&t_end

let p_in = v(vin)*i(vvin) + v(vdd)*i(vvdd)
let p_out = v(vout)*(i(vprobe_a) + i(vprobe_b) - i(vprobe_supply))
let p_drive = v(vout)*i(vprobe_supply)
meas tran p_in_mean avg p_in from=$&t_start to=$&t_end
meas tran p_out_mean avg p_out from=$&t_start to=$&t_end
meas tran p_drive_mean avg p_drive from=$&t_start to=$&t_end
if p_in_mean > 0 and p_out_mean > 0 and p_drive_mean > 0
  let p_in_uw = p_in_mean*1e6
  let p_out_uw = p_out_mean*1e6
  let cell_efficiency_pct = 100*p_out_mean/p_in_mean
  let drive_from_vout_uw = p_drive_mean*1e6
  echo "p_in_uw = $&p_in_uw"
  echo "p_out_uw = $&p_out_uw"
  echo "cell_efficiency_pct = $&cell_efficiency_pct"
  echo "drive_from_vout_uw = $&drive_from_vout_uw"
else
  echo "error: the 16 MHz run delivered no power"
end
.endc
.end
