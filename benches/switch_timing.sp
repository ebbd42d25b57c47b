switch_timing: edge margins of the output and charge switches against their bottom plate
.include ../spice/phase_gen.spice
.include ../spice/cap_driver.spice
.include ../spice/switch_cell.spice

* Cell 0 is complete with its capacitors; the other three cells sense their own
* drive signals as plates. The clock runs at 160 MHz, the top of the VCO's
* ceiling, where the margins are smallest. The run is made twice, with vout held
* at 2.0 V and with vout held at vin as at start-up, where the kick and the
* output-switch shifters have the least swing.
* It runs at the whole-circuit decks' tolerances, three times cheaper than the
* project's 1e-4 and 1e-16 C: at tt the eight margins agreed within 0.01 ns.
.option reltol=1e-3 chgtol=1e-15

* supplies
Vsupply supply 0 {vdd}
Rvin supply vin 1
Rvdd supply vdd 1

* held output, behind 10 ohm with 120 pF
.param vout_held=2.0
Vhold hold 0 {vout_held}
Rhold hold vout 10
Cout vout 0 120p

* clock and enable
Vclock clock_source 0 pulse(0 {vdd} 1n 150p 150p 2.975n 6.25n)
Rclock clock_source clock_r 1k
Xclock clk clock_r vdd 0 sg13g2_inv_2
Ven en_source 0 pwl(0 0 10n 0 10.2n {vdd})
Ren en_source en 1k

Xphase clk en pre_on drv_a0 drv_b0 pon_a0 pon_b0 non_a0 non_b0 plate_a0 plate_b0
+ drv_a1 drv_b1 pon_a1 pon_b1 non_a1 non_b1 drv_a1 drv_b1
+ drv_a2 drv_b2 pon_a2 pon_b2 non_a2 non_b2 drv_a2 drv_b2
+ drv_a3 drv_b3 pon_a3 pon_b3 non_a3 non_b3 drv_a3 drv_b3 vdd 0 phase_gen

* loads of the other cells' commands and of pre_on
Cpon_a1 pon_a1 0 25f
Cpon_b1 pon_b1 0 25f
Cnon_a1 non_a1 0 25f
Cnon_b1 non_b1 0 25f
Cpon_a2 pon_a2 0 25f
Cpon_b2 pon_b2 0 25f
Cnon_a2 non_a2 0 25f
Cnon_b2 non_b2 0 25f
Cpon_a3 pon_a3 0 25f
Cpon_b3 pon_b3 0 25f
Cnon_a3 non_a3 0 25f
Cnon_b3 non_b3 0 25f
Cpre pre_on 0 35f

* cell 0 as in the top level
Xdrv drv_a0 drv_b0 plate_a0 plate_b0 vin 0 cap_driver
Xsw top_a top_b vout vout well_a well_b gn_a gn_b kick_a kick_b vin vout vdd 0
+ pon_a0 pon_b0 non_a0 non_b0 switch_cell
XCfa0 top_a plate_a0 cap_cmim w=63.2u l=63.2u
XCfa1 top_a plate_a0 cap_cmim w=63.2u l=63.2u
XCfb0 top_b plate_b0 cap_cmim w=63.2u l=63.2u
XCfb1 top_b plate_b0 cap_cmim w=63.2u l=63.2u
Cplate_a plate_a0 0 64f
Cplate_b plate_b0 0 64f
XCwa well_a 0 cap_cmim w=21.6u l=21.6u
XCwb well_b 0 cap_cmim w=21.6u l=21.6u
XCba gn_a kick_a cap_cmim w=12u l=12u
XCbb gn_b kick_b cap_cmim w=12u l=12u

.ic v(vout)={vout_held} v(top_a)={vdd} v(top_b)={vdd} v(well_a)={vout_held} v(well_b)={vout_held} v(gn_a)={vdd} v(gn_b)={vdd}

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(plate_a0) v(plate_b0) v(xsw.gp_a) v(xsw.gp_b) v(gn_a) v(gn_b) v(vin) v(vout)
* first pass with vout at 2.0 V, second with vout at vin
set missing = 0
foreach held 2 1
if $held = 1
  alterparam vout_held=$&vdd_level
  reset
end
tran 0.1n 300n 0 0.2n uic

* An output switch is off once its gate is within 0.5 V of vout; a charge switch
* is on once its gate is 0.5 V above vin. Each edge of a switch is paired with
* the plate edge that lies within half a cell period of it, so a switch that
* moves after its plate gives a negative margin. A plate edge is found at half
* of vin first and then traced back to 10 or 90 %, because with vout at vin the
* switch currents bounce the plates by more than 10 % of vin.
let vin_mean = mean(v(vin))
let plate_high = 0.9*vin_mean
let plate_low = 0.1*vin_mean
let plate_mid = 0.5*vin_mean
let gate_off = mean(v(vout)) - 0.5
let charge_on = vin_mean + 0.5
let worst_output_off = 1e3
let worst_output_on = 1e3
let worst_charge_off = 1e3
let worst_charge_on = 1e3

* Every time starts at -1 and is checked, because a failed meas keeps the value
* of the one before.
foreach side a b
  let t_gate_off = -1
  let t_plate_fall = -1
  let t_plate_mid = -1
  meas tran t_gate_off when v(xsw.gp_$side)=gate_off rise=2 td=150n
  let window = t_gate_off - 10n
  meas tran t_plate_mid when v(plate_{$side}0)=plate_mid fall=1 td=$&window
  let window = t_plate_mid - 1.5n
  meas tran t_plate_fall when v(plate_{$side}0)=plate_high fall=1 td=$&window
  if t_gate_off < 0 | t_plate_mid < 0 | t_plate_fall < 0
    echo "error: output switch $side turn-off or its plate fall not measured"
    set missing = 1
  end
  let margin = (t_plate_fall - t_gate_off)*1e9
  if margin < worst_output_off
    let worst_output_off = margin
  end

  let t_gate_on = -1
  let t_plate_rise = -1
  let t_plate_mid = -1
  meas tran t_gate_on when v(xsw.gp_$side)=gate_off fall=2 td=150n
  let window = t_gate_on - 10n
  meas tran t_plate_mid when v(plate_{$side}0)=plate_mid rise=1 td=$&window
  meas tran t_plate_rise when v(plate_{$side}0)=plate_high rise=1 td=$&t_plate_mid
  if t_gate_on < 0 | t_plate_mid < 0 | t_plate_rise < 0
    echo "error: output switch $side turn-on or its plate rise not measured"
    set missing = 1
  end
  let margin = (t_gate_on - t_plate_rise)*1e9
  if margin < worst_output_on
    let worst_output_on = margin
  end

  let t_charge_off = -1
  let t_plate_up = -1
  let t_plate_mid = -1
  meas tran t_charge_off when v(gn_$side)=charge_on fall=2 td=150n
  let window = t_charge_off - 10n
  meas tran t_plate_mid when v(plate_{$side}0)=plate_mid rise=1 td=$&window
  let window = t_plate_mid - 1.5n
  meas tran t_plate_up when v(plate_{$side}0)=plate_low rise=1 td=$&window
  if t_charge_off < 0 | t_plate_mid < 0 | t_plate_up < 0
    echo "error: charge switch $side turn-off or its plate rise not measured"
    set missing = 1
  end
  let margin = (t_plate_up - t_charge_off)*1e9
  if margin < worst_charge_off
    let worst_charge_off = margin
  end

  let t_charge_on = -1
  let t_plate_down = -1
  let t_plate_mid = -1
  meas tran t_charge_on when v(gn_$side)=charge_on rise=2 td=150n
  let window = t_charge_on - 10n
  meas tran t_plate_mid when v(plate_{$side}0)=plate_mid fall=1 td=$&window
  meas tran t_plate_down when v(plate_{$side}0)=plate_low fall=1 td=$&t_plate_mid
  if t_charge_on < 0 | t_plate_mid < 0 | t_plate_down < 0
    echo "error: charge switch $side turn-on or its plate fall not measured"
    set missing = 1
  end
  let margin = (t_charge_on - t_plate_down)*1e9
  if margin < worst_charge_on
    let worst_charge_on = margin
  end
end

* A margin under zero fails its row, and a missing edge prints no margin at all.
if $missing = 0
  if $held = 2
    echo "margin_output_off_ns = $&worst_output_off"
    echo "margin_output_on_ns = $&worst_output_on"
    echo "margin_charge_off_ns = $&worst_charge_off"
    echo "margin_charge_on_ns = $&worst_charge_on"
  else
    echo "margin_output_off_start_ns = $&worst_output_off"
    echo "margin_output_on_start_ns = $&worst_output_on"
    echo "margin_charge_off_start_ns = $&worst_charge_off"
    echo "margin_charge_on_start_ns = $&worst_charge_on"
  end
  if worst_output_off < 0 | worst_output_on < 0 | worst_charge_off < 0 | worst_charge_on < 0
    echo "error: a switch moves outside its plate window"
    echo "switch_timing bench: FAILED"
  end
else
  echo "switch_timing bench: FAILED"
end
end
.endc
.end
