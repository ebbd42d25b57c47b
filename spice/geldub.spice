* Geldub top level, typed out by spice/make_top.py (edit the script, not this file)

.include bias.spice
.include fb_divider.spice
.include ota.spice
.include vco.spice
.include soft_start.spice
.include phase_gen.spice
.include precharge.spice
.include cap_driver.spice
.include switch_cell.spice

.subckt geldub vin vdd vss vout vref en trim0 trim1 trim2 trim3

* Loop
Xbias nbias vdd vss bias
Xdivider vout vfb trim0 trim1 trim2 trim3 vdd vss fb_divider
Xota vfb vref vctrl nbias vdd vss ota
Xvco vctrl en clk nbias vdd vss vco
Xsoft en vfb vdd vss soft_start
XRcomp vctrl comp vss rppd w=0.5u l=21.5u b=3
XCcomp comp vss cap_cmim w=63.2u l=63.2u
Cvctrl vctrl vss 20f
Cvfb vfb vss 10f
Cclk clk vss 20f

* Phases and precharge
Xphase clk en pre_on drv_a0 drv_b0 pon_a0 pon_b0 non_a0 non_b0 plate_a0 plate_b0 drv_a1 drv_b1 pon_a1 pon_b1 non_a1 non_b1 plate_a1 plate_b1 drv_a2 drv_b2 pon_a2 pon_b2 non_a2 non_b2 plate_a2 plate_b2 drv_a3 drv_b3 pon_a3 pon_b3 non_a3 non_b3 plate_a3 plate_b3 vdd vss phase_gen
Xprecharge vin vout pre_on vdd vss precharge

* Each output switch reaches vout through a 0 V current probe, so the benches
* can split delivered and returned charge switch by switch.

* Cell 0
Xdrv0 drv_a0 drv_b0 plate_a0 plate_b0 vin vss cap_driver
Xsw0 top_a0 top_b0 out_a0 out_b0 well_a0 well_b0 gn_a0 gn_b0 kick_a0 kick_b0 vin vout vdd vss pon_a0 pon_b0 non_a0 non_b0 switch_cell
XCfa0_0 top_a0 plate_a0 cap_cmim w=63.2u l=63.2u
XCfa0_1 top_a0 plate_a0 cap_cmim w=63.2u l=63.2u
Cplate_a0 plate_a0 vss 64f
XCwa0 well_a0 vss cap_cmim w=21.6u l=21.6u
XCba0 gn_a0 kick_a0 cap_cmim w=12u l=12u
Ckick_a0 kick_a0 vss 5f
Vsense_a0 out_a0 vout 0
XCfb0_0 top_b0 plate_b0 cap_cmim w=63.2u l=63.2u
XCfb0_1 top_b0 plate_b0 cap_cmim w=63.2u l=63.2u
Cplate_b0 plate_b0 vss 64f
XCwb0 well_b0 vss cap_cmim w=21.6u l=21.6u
XCbb0 gn_b0 kick_b0 cap_cmim w=12u l=12u
Ckick_b0 kick_b0 vss 5f
Vsense_b0 out_b0 vout 0

* Cell 1
Xdrv1 drv_a1 drv_b1 plate_a1 plate_b1 vin vss cap_driver
Xsw1 top_a1 top_b1 out_a1 out_b1 well_a1 well_b1 gn_a1 gn_b1 kick_a1 kick_b1 vin vout vdd vss pon_a1 pon_b1 non_a1 non_b1 switch_cell
XCfa1_0 top_a1 plate_a1 cap_cmim w=63.2u l=63.2u
XCfa1_1 top_a1 plate_a1 cap_cmim w=63.2u l=63.2u
Cplate_a1 plate_a1 vss 64f
XCwa1 well_a1 vss cap_cmim w=21.6u l=21.6u
XCba1 gn_a1 kick_a1 cap_cmim w=12u l=12u
Ckick_a1 kick_a1 vss 5f
Vsense_a1 out_a1 vout 0
XCfb1_0 top_b1 plate_b1 cap_cmim w=63.2u l=63.2u
XCfb1_1 top_b1 plate_b1 cap_cmim w=63.2u l=63.2u
Cplate_b1 plate_b1 vss 64f
XCwb1 well_b1 vss cap_cmim w=21.6u l=21.6u
XCbb1 gn_b1 kick_b1 cap_cmim w=12u l=12u
Ckick_b1 kick_b1 vss 5f
Vsense_b1 out_b1 vout 0

* Cell 2
Xdrv2 drv_a2 drv_b2 plate_a2 plate_b2 vin vss cap_driver
Xsw2 top_a2 top_b2 out_a2 out_b2 well_a2 well_b2 gn_a2 gn_b2 kick_a2 kick_b2 vin vout vdd vss pon_a2 pon_b2 non_a2 non_b2 switch_cell
XCfa2_0 top_a2 plate_a2 cap_cmim w=63.2u l=63.2u
XCfa2_1 top_a2 plate_a2 cap_cmim w=63.2u l=63.2u
Cplate_a2 plate_a2 vss 64f
XCwa2 well_a2 vss cap_cmim w=21.6u l=21.6u
XCba2 gn_a2 kick_a2 cap_cmim w=12u l=12u
Ckick_a2 kick_a2 vss 5f
Vsense_a2 out_a2 vout 0
XCfb2_0 top_b2 plate_b2 cap_cmim w=63.2u l=63.2u
XCfb2_1 top_b2 plate_b2 cap_cmim w=63.2u l=63.2u
Cplate_b2 plate_b2 vss 64f
XCwb2 well_b2 vss cap_cmim w=21.6u l=21.6u
XCbb2 gn_b2 kick_b2 cap_cmim w=12u l=12u
Ckick_b2 kick_b2 vss 5f
Vsense_b2 out_b2 vout 0

* Cell 3
Xdrv3 drv_a3 drv_b3 plate_a3 plate_b3 vin vss cap_driver
Xsw3 top_a3 top_b3 out_a3 out_b3 well_a3 well_b3 gn_a3 gn_b3 kick_a3 kick_b3 vin vout vdd vss pon_a3 pon_b3 non_a3 non_b3 switch_cell
XCfa3_0 top_a3 plate_a3 cap_cmim w=63.2u l=63.2u
XCfa3_1 top_a3 plate_a3 cap_cmim w=63.2u l=63.2u
Cplate_a3 plate_a3 vss 64f
XCwa3 well_a3 vss cap_cmim w=21.6u l=21.6u
XCba3 gn_a3 kick_a3 cap_cmim w=12u l=12u
Ckick_a3 kick_a3 vss 5f
Vsense_a3 out_a3 vout 0
XCfb3_0 top_b3 plate_b3 cap_cmim w=63.2u l=63.2u
XCfb3_1 top_b3 plate_b3 cap_cmim w=63.2u l=63.2u
Cplate_b3 plate_b3 vss 64f
XCwb3 well_b3 vss cap_cmim w=21.6u l=21.6u
XCbb3 gn_b3 kick_b3 cap_cmim w=12u l=12u
Ckick_b3 kick_b3 vss 5f
Vsense_b3 out_b3 vout 0

* Output capacitor
XCout0 vout vss cap_cmim w=63.2u l=63.2u
XCout1 vout vss cap_cmim w=63.2u l=63.2u
XCout2 vout vss cap_cmim w=63.2u l=63.2u
XCout3 vout vss cap_cmim w=63.2u l=63.2u
XCout4 vout vss cap_cmim w=63.2u l=63.2u
XCout5 vout vss cap_cmim w=63.2u l=63.2u
XCout6 vout vss cap_cmim w=63.2u l=63.2u
XCout7 vout vss cap_cmim w=63.2u l=63.2u
XCout8 vout vss cap_cmim w=63.2u l=63.2u
XCout9 vout vss cap_cmim w=63.2u l=63.2u
XCout10 vout vss cap_cmim w=63.2u l=63.2u
XCout11 vout vss cap_cmim w=63.2u l=63.2u
XCout12 vout vss cap_cmim w=63.2u l=63.2u
XCout13 vout vss cap_cmim w=63.2u l=63.2u
XCout14 vout vss cap_cmim w=63.2u l=63.2u
XCout15 vout vss cap_cmim w=63.2u l=63.2u
XCout16 vout vss cap_cmim w=63.2u l=63.2u
XCout17 vout vss cap_cmim w=63.2u l=63.2u
XCout18 vout vss cap_cmim w=63.2u l=63.2u
XCout19 vout vss cap_cmim w=63.2u l=63.2u

.ends geldub
