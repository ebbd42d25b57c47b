startup_slice: one switch cell and its plate driver starting into a quarter of the 0.5 mA load
.include ../spice/switch_cell.spice
.include ../spice/cap_driver.spice
.include ../spice/precharge.spice

* The whole-circuit decks' tolerances: at slow_cold and -40 C the output moved
* by 0.3 mV against the project's 1e-4 and 1e-16 C, in under half the time
* (design note, simulation)
.option reltol=1e-3 chgtol=1e-15

.param t_supply=20n t_en=0.5u
.param t_clk=6.25n
.param t_edge={t_en+2n}
.param t_count={t_edge+3*t_clk}
.param t_stop=2u
.param boost_side=12u
.param r_share=700
.csparam t_en={t_en} t_clk={t_clk} t_supply={t_supply} t_stop={t_stop}

* supplies
Vsupply supply 0 pwl(0 0 {t_supply} {vdd})
Rvin supply vin 1
Rvdd supply vdd 1

* commands as one slice of phase_gen
* The cell's phase is a Johnson counter bit at a quarter of clk (160 MHz,
* the top of the VCO's ceiling). It rises at the first clk edge after en,
* pre_on falls at the fourth and the plates start half a clk period later,
* as the done flop and go_late do.
Vphase phase_source 0 pulse(0 {vdd} {t_edge} 100p 100p {2*t_clk-100p} {4*t_clk})
Vpre pre_source 0 pwl(0 0 {t_supply} {vdd} {t_count} {vdd} {t_count+100p} 0)
Vgo_late go_late_source 0 pwl(0 0 {t_count+0.5*t_clk} 0 {t_count+0.5*t_clk+100p} {vdd})
Xphase phase phase_source vdd 0 sg13g2_buf_1
Xpre_on pre_on pre_source vdd 0 sg13g2_buf_1
Xgo_late go_late go_late_source vdd 0 sg13g2_buf_1
Xgo go pre_on vdd 0 sg13g2_inv_1
Xphase_n phase_n phase vdd 0 sg13g2_inv_1
Xdelay1 late_1 phase_n vdd 0 sg13g2_dlygate4sd3_1
Xdelay2 late_2 late_1 vdd 0 sg13g2_dlygate4sd3_1
Xdelay3 late_n late_2 vdd 0 sg13g2_dlygate4sd3_1
Xdrv_a drv_a late_n go_late vdd 0 sg13g2_nor2b_1
Xdrv_b drv_b late_n go_late vdd 0 sg13g2_and2_1
Xpon_a pon_a phase go plate_a vdd 0 sg13g2_and3_1
Xpon_b pon_b phase_n go plate_b vdd 0 sg13g2_and3_1
Xnon_a non_a plate_a phase pre_on vdd 0 sg13g2_nor3_1
Xnon_b non_b plate_b phase_n pre_on vdd 0 sg13g2_nor3_1
Cdrv_a drv_a 0 15f
Cdrv_b drv_b 0 15f
Cpon_a pon_a 0 23f
Cpon_b pon_b 0 23f
Cnon_a non_a 0 23f
Cnon_b non_b 0 23f
Cpre pre_on 0 35f

* cell as in the top level
Xdrv drv_a drv_b plate_a plate_b vin 0 cap_driver
Xsw top_a top_b vout vout well_a well_b gn_a gn_b kick_a kick_b vin vout vdd 0
+ pon_a pon_b non_a non_b switch_cell
XCfa0 top_a plate_a cap_cmim w=63.2u l=63.2u
XCfa1 top_a plate_a cap_cmim w=63.2u l=63.2u
XCfb0 top_b plate_b cap_cmim w=63.2u l=63.2u
XCfb1 top_b plate_b cap_cmim w=63.2u l=63.2u
Cplate_a plate_a 0 64f
Cplate_b plate_b 0 64f
XCwa well_a 0 cap_cmim w=21.6u l=21.6u
XCwb well_b 0 cap_cmim w=21.6u l=21.6u
XCba gn_a kick_a cap_cmim w={boost_side} l={boost_side}
XCbb gn_b kick_b cap_cmim w={boost_side} l={boost_side}
Ckick_a kick_a 0 5f
Ckick_b kick_b 0 5f

* precharge
* The whole switch serves four cells and drops about 0.1 V at 0.5 mA. The
* slice reaches it through r_share, so vout sits at about 1.04 V at en at
* slow_cold, as in the doubler's load run.
Xprecharge vin precharge_out pre_on vdd 0 precharge
Rshare precharge_out vout {r_share}

* output, a quarter of the 120 pF bank (5 x 6 pF)
XCout0 vout 0 cap_cmim w=63.2u l=63.2u
XCout1 vout 0 cap_cmim w=63.2u l=63.2u
XCout2 vout 0 cap_cmim w=63.2u l=63.2u
XCout3 vout 0 cap_cmim w=63.2u l=63.2u
XCout4 vout 0 cap_cmim w=63.2u l=63.2u

* load, a quarter of the 0.5 mA sink and its 10 pF
* The mirror holds its current down to about 0.3 V, so a cell that cannot
* carry the load shows a collapsed output, not one dragged under vss. At
* 2.0 V it draws about 4 % more than its reference.
Iload_ref vdd sink_ref 120u
XMsink_ref sink_ref sink_ref 0 0 sg13_hv_nmos w=100u l=2u ng=10 ad=17p as=20p pd=104u ps=124u
XMsink load sink_ref 0 0 sg13_hv_nmos w=100u l=2u ng=10 ad=17p as=20p pd=104u ps=124u
Vprobe vout load 0
Cload vout 0 2.5p

.control
set num_threads=1
define vmax(p, q) (p + q + abs(p - q))/2
define vmin(p, q) (p + q - abs(p - q))/2
tran 0.1n $&t_stop 0 0.2n uic

let t_end = t_stop
let t_cell = 4*t_clk
let t_window = t_end - 4*t_cell
let t_from = t_en
meas tran vout_end avg v(vout) from=$&t_window to=$&t_end
meas tran load_end avg i(vprobe) from=$&t_window to=$&t_end
meas tran vout_en find v(vout) at=$&t_from
meas tran vout_low min v(vout) from=$&t_from to=$&t_end
let t_rise = -1
meas tran t_rise when v(vout)=1.9 rise=1 td=$&t_from
meas tran boost_en find v(gn_a) at=$&t_from
meas tran top_a_low min v(top_a) from=$&t_from to=$&t_end
meas tran top_b_low min v(top_b) from=$&t_from to=$&t_end
meas tran gn_a_low min v(gn_a) from=$&t_from to=$&t_end
meas tran gn_b_low min v(gn_b) from=$&t_from to=$&t_end

* hv gate stress, every gate against its drain and source
let stress = 0*v(vin)
let stress = vmax(stress, abs(v(xsw.gp_a)-v(vout)))
let stress = vmax(stress, abs(v(xsw.gp_a)-v(top_a)))
let stress = vmax(stress, abs(v(xsw.stage1_a)-v(well_a)))
let stress = vmax(stress, abs(v(xsw.stage1_a)-v(top_a)))
let stress = vmax(stress, abs(v(xsw.stage2_a)-v(well_a)))
let stress = vmax(stress, abs(v(xsw.stage2_a)-v(vout)))
let stress = vmax(stress, abs(v(pon_a)-v(xsw.shift_a)))
let stress = vmax(stress, abs(v(pon_a)))
let stress = vmax(stress, abs(v(xsw.pon_a_n)-v(xsw.shift_a_n)))
let stress = vmax(stress, abs(v(xsw.pon_a_n)))
let stress = vmax(stress, abs(v(xsw.shift_a_n)-v(xsw.shift_a)))
let stress = vmax(stress, abs(v(xsw.shift_a_n)-v(well_a)))
let stress = vmax(stress, abs(v(xsw.shift_a)-v(xsw.shift_a_n)))
let stress = vmax(stress, abs(v(xsw.shift_a)-v(well_a)))
let stress = vmax(stress, abs(v(xsw.shift_a_n)-v(xsw.stage1_a)))
let stress = vmax(stress, abs(v(xsw.shift_a_n)))
let stress = vmax(stress, abs(v(xsw.stage1_a)-v(xsw.stage2_a)))
let stress = vmax(stress, abs(v(xsw.stage1_a)))
let stress = vmax(stress, abs(v(xsw.stage2_a)-v(xsw.gp_a)))
let stress = vmax(stress, abs(v(xsw.stage2_a)))
let stress = vmax(stress, abs(v(gn_a)-v(vin)))
let stress = vmax(stress, abs(v(gn_a)-v(top_a)))
let stress = vmax(stress, abs(v(kick_a)-v(vin)))
let stress = vmax(stress, abs(v(kick_a)-v(gn_a)))
let stress = vmax(stress, abs(v(non_a)-v(xsw.kick_shift_a_n)))
let stress = vmax(stress, abs(v(non_a)))
let stress = vmax(stress, abs(v(xsw.non_a_n)-v(xsw.kick_shift_a)))
let stress = vmax(stress, abs(v(xsw.non_a_n)))
let stress = vmax(stress, abs(v(xsw.kick_shift_a)-v(xsw.kick_shift_a_n)))
let stress = vmax(stress, abs(v(xsw.kick_shift_a)-v(top_b)))
let stress = vmax(stress, abs(v(xsw.kick_shift_a_n)-v(xsw.kick_shift_a)))
let stress = vmax(stress, abs(v(xsw.kick_shift_a_n)-v(top_b)))
let stress = vmax(stress, abs(v(xsw.kick_shift_a)-v(xsw.kick_stage_a)))
let stress = vmax(stress, abs(v(xsw.kick_shift_a)))
let stress = vmax(stress, abs(v(xsw.kick_stage_a)-v(kick_a)))
let stress = vmax(stress, abs(v(xsw.kick_stage_a)-v(top_b)))
let stress = vmax(stress, abs(v(xsw.non_a_n)-v(kick_a)))
let stress = vmax(stress, abs(v(xsw.gp_b)-v(vout)))
let stress = vmax(stress, abs(v(xsw.gp_b)-v(top_b)))
let stress = vmax(stress, abs(v(xsw.stage1_b)-v(well_b)))
let stress = vmax(stress, abs(v(xsw.stage1_b)-v(top_b)))
let stress = vmax(stress, abs(v(xsw.stage2_b)-v(well_b)))
let stress = vmax(stress, abs(v(xsw.stage2_b)-v(vout)))
let stress = vmax(stress, abs(v(pon_b)-v(xsw.shift_b)))
let stress = vmax(stress, abs(v(pon_b)))
let stress = vmax(stress, abs(v(xsw.pon_b_n)-v(xsw.shift_b_n)))
let stress = vmax(stress, abs(v(xsw.pon_b_n)))
let stress = vmax(stress, abs(v(xsw.shift_b_n)-v(xsw.shift_b)))
let stress = vmax(stress, abs(v(xsw.shift_b_n)-v(well_b)))
let stress = vmax(stress, abs(v(xsw.shift_b)-v(xsw.shift_b_n)))
let stress = vmax(stress, abs(v(xsw.shift_b)-v(well_b)))
let stress = vmax(stress, abs(v(xsw.shift_b_n)-v(xsw.stage1_b)))
let stress = vmax(stress, abs(v(xsw.shift_b_n)))
let stress = vmax(stress, abs(v(xsw.stage1_b)-v(xsw.stage2_b)))
let stress = vmax(stress, abs(v(xsw.stage1_b)))
let stress = vmax(stress, abs(v(xsw.stage2_b)-v(xsw.gp_b)))
let stress = vmax(stress, abs(v(xsw.stage2_b)))
let stress = vmax(stress, abs(v(gn_b)-v(vin)))
let stress = vmax(stress, abs(v(gn_b)-v(top_b)))
let stress = vmax(stress, abs(v(kick_b)-v(vin)))
let stress = vmax(stress, abs(v(kick_b)-v(gn_b)))
let stress = vmax(stress, abs(v(non_b)-v(xsw.kick_shift_b_n)))
let stress = vmax(stress, abs(v(non_b)))
let stress = vmax(stress, abs(v(xsw.non_b_n)-v(xsw.kick_shift_b)))
let stress = vmax(stress, abs(v(xsw.non_b_n)))
let stress = vmax(stress, abs(v(xsw.kick_shift_b)-v(xsw.kick_shift_b_n)))
let stress = vmax(stress, abs(v(xsw.kick_shift_b)-v(top_a)))
let stress = vmax(stress, abs(v(xsw.kick_shift_b_n)-v(xsw.kick_shift_b)))
let stress = vmax(stress, abs(v(xsw.kick_shift_b_n)-v(top_a)))
let stress = vmax(stress, abs(v(xsw.kick_shift_b)-v(xsw.kick_stage_b)))
let stress = vmax(stress, abs(v(xsw.kick_shift_b)))
let stress = vmax(stress, abs(v(xsw.kick_stage_b)-v(kick_b)))
let stress = vmax(stress, abs(v(xsw.kick_stage_b)-v(top_a)))
let stress = vmax(stress, abs(v(xsw.non_b_n)-v(kick_b)))
meas tran stress_max max stress from=$&t_supply to=$&t_end

let vout_end_v = vout_end
let load_end_ua = load_end*1e6
let vout_at_en_v = vout_en
let vout_low_v = vout_low
let boost_at_en_v = boost_en
let top_low_v = vmin(top_a_low, top_b_low)
let boost_low_v = vmin(gn_a_low, gn_b_low)
let hv_stress_v = stress_max
echo "vout_end_v = $&vout_end_v"
echo "load_end_ua = $&load_end_ua"
echo "vout_at_en_v = $&vout_at_en_v"
echo "vout_low_v = $&vout_low_v"
if t_rise > 0
  let rise_ns = (t_rise - t_en)*1e9
  echo "rise_ns = $&rise_ns"
else
  echo "note: vout never reached 1.9 V"
end
echo "boost_at_en_v = $&boost_at_en_v"
echo "top_low_v = $&top_low_v"
echo "boost_low_v = $&boost_low_v"
echo "hv_stress_v = $&hv_stress_v"
.endc
.end
