* switch_cell: output and charge switches of one doubler cell
.subckt switch_cell top_a top_b out_a out_b well_a well_b gn_a gn_b kick_a kick_b vin vout vdd vss pon_a pon_b non_a non_b

* output switch A, gate gp_a
XOUT_A out_a gp_a top_a well_a sg13_hv_pmos w=20u l=0.4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 340 ohm at slow_cold, cell at 1460 ohm at 50 MHz

* well switches A
* The well follows top_a while the switch conducts and vout while it is off,
* switched by the gate shifter. A pair gated by top_a and out_a floats while
* the two are within a threshold, and the gate then sat 0.2 V under vout.
XWELL_TOP_A well_a stage1_a top_a well_a sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; only tracks top_a while the switch is on
XWELL_OUT_A well_a stage2_a vout well_a sg13_hv_pmos w=6u l=0.4u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; refills the reservoir within about 1 ns of turn-off

* output gate shifter A
XPON_INV_AN pon_a_n pon_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 6 um of hv gate on the turn-off path
XPON_INV_AP pon_a_n pon_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced with the nmos
XSHIFT_A1 shift_a pon_a vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; well above the long pull-up at slow_cold with vdd on the gate
XSHIFT_A2 shift_a_n pon_a_n vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; as above
XSHIFT_A3 shift_a shift_a_n well_a well_a sg13_hv_pmos w=0.8u l=0.6u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; weak latch pull-up, long for the well's 2.8 V at fast_hot
XSHIFT_A4 shift_a_n shift_a well_a well_a sg13_hv_pmos w=0.8u l=0.6u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as above
XSTAGE1_AP stage1_a shift_a_n well_a well_a sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fan-out 3 into the next stage
XSTAGE1_AN stage1_a shift_a_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small load on the latch
XSTAGE2_AP stage2_a stage1_a well_a well_a sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives the gate stage and the well switch
XSTAGE2_AN stage2_a stage1_a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast fall on the turn-off path
XGATE_AP gp_a stage2_a well_a well_a sg13_hv_pmos w=7u l=0.4u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u ; turn-off edge in 0.2 ns into about 60 fF
XGATE_AN gp_a stage2_a vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; turn-on edge is not critical

* charge switch A
XCHARGE_A vin gn_a top_a vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; top plate within 7 mV at slow_cold, 12 um gave about 4 % less current at ss 125 C
* The hold ties gn_a to vin whenever kick_a is low, which includes en low
* and the precharge count, when nothing else sets the boost nodes. Its gate
* is the kick itself, so it needs no level shifter.
XHOLD_A vin kick_a gn_a gn_a sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, so it draws little from the kicked node

* kick driver A
* The kick runs from top_b, which is high while side A charges, so the boost
* is full from the first packet even with vout near vin. Only the pull-up
* stages sit on top_b. The pull-down is driven from vdd, so kick_a is held low
* while the top plates are still near ground.
XNON_INV_AN non_a_n non_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 4 um of hv gate
XNON_INV_AP non_a_n non_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced with the nmos
XKSHIFT_A1 kick_shift_a_n non_a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2.5x the pull-up at slow_cold
XKSHIFT_A2 kick_shift_a non_a_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as above
XKSHIFT_A3 kick_shift_a_n kick_shift_a top_b top_b sg13_hv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak latch pull-up, long for 2.8 V of gate swing at fast_hot
XKSHIFT_A4 kick_shift_a kick_shift_a_n top_b top_b sg13_hv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as above
XKSTAGE_AP kick_stage_a kick_shift_a top_b top_b sg13_hv_pmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long, as the latch pull-up
XKSTAGE_AN kick_stage_a kick_shift_a vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; only drives the kick pmos gate
XKICK_AP kick_a kick_stage_a top_b top_b sg13_hv_pmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 40 fF through the boost capacitor, long for its gate swing
XKICK_AN kick_a non_a_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; turn-off edge in 0.2 ns from a vdd-level gate

* wire loads A
C_top_a top_a vss 20f ; to the flying capacitor
C_out_a out_a vss 20f ; to vout
C_well_a well_a vss 10f ; to the reservoir
C_gn_a gn_a vss 10f ; to the boost capacitor
C_kick_a kick_a vss 10f ; to the boost capacitor
C_gate_a gp_a vss 3f

* output switch B, gate gp_b
XOUT_B out_b gp_b top_b well_b sg13_hv_pmos w=20u l=0.4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 340 ohm at slow_cold, cell at 1460 ohm at 50 MHz

* well switches B
XWELL_TOP_B well_b stage1_b top_b well_b sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; only tracks top_b while the switch is on
XWELL_OUT_B well_b stage2_b vout well_b sg13_hv_pmos w=6u l=0.4u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; refills the reservoir within about 1 ns of turn-off

* output gate shifter B
XPON_INV_BN pon_b_n pon_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 6 um of hv gate on the turn-off path
XPON_INV_BP pon_b_n pon_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced with the nmos
XSHIFT_B1 shift_b pon_b vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; well above the long pull-up at slow_cold with vdd on the gate
XSHIFT_B2 shift_b_n pon_b_n vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; as above
XSHIFT_B3 shift_b shift_b_n well_b well_b sg13_hv_pmos w=0.8u l=0.6u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; weak latch pull-up, long for the well's 2.8 V at fast_hot
XSHIFT_B4 shift_b_n shift_b well_b well_b sg13_hv_pmos w=0.8u l=0.6u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as above
XSTAGE1_BP stage1_b shift_b_n well_b well_b sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fan-out 3 into the next stage
XSTAGE1_BN stage1_b shift_b_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small load on the latch
XSTAGE2_BP stage2_b stage1_b well_b well_b sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives the gate stage and the well switch
XSTAGE2_BN stage2_b stage1_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast fall on the turn-off path
XGATE_BP gp_b stage2_b well_b well_b sg13_hv_pmos w=7u l=0.4u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u ; turn-off edge in 0.2 ns into about 60 fF
XGATE_BN gp_b stage2_b vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; turn-on edge is not critical

* charge switch B
XCHARGE_B vin gn_b top_b vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; top plate within 7 mV at slow_cold, 12 um gave about 4 % less current at ss 125 C
XHOLD_B vin kick_b gn_b gn_b sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, so it draws little from the kicked node

* kick driver B
XNON_INV_BN non_b_n non_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 4 um of hv gate
XNON_INV_BP non_b_n non_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced with the nmos
XKSHIFT_B1 kick_shift_b_n non_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2.5x the pull-up at slow_cold
XKSHIFT_B2 kick_shift_b non_b_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as above
XKSHIFT_B3 kick_shift_b_n kick_shift_b top_a top_a sg13_hv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak latch pull-up, long for 2.8 V of gate swing at fast_hot
XKSHIFT_B4 kick_shift_b kick_shift_b_n top_a top_a sg13_hv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as above
XKSTAGE_BP kick_stage_b kick_shift_b top_a top_a sg13_hv_pmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long, as the latch pull-up
XKSTAGE_BN kick_stage_b kick_shift_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; only drives the kick pmos gate
XKICK_BP kick_b kick_stage_b top_a top_a sg13_hv_pmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 40 fF through the boost capacitor, long for its gate swing
XKICK_BN kick_b non_b_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; turn-off edge in 0.2 ns from a vdd-level gate

* wire loads B
C_top_b top_b vss 20f ; to the flying capacitor
C_out_b out_b vss 20f ; to vout
C_well_b well_b vss 10f ; to the reservoir
C_gn_b gn_b vss 10f ; to the boost capacitor
C_kick_b kick_b vss 10f ; to the boost capacitor
C_gate_b gp_b vss 3f
.ends switch_cell
