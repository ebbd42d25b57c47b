Design review
=============

The plan was reviewed before any circuit was built, by reviewers who saw only the requirements and the plan. Findings DR1 to DR10 come from that first review; each was worked as a concrete case and fixed in the plan before the blocks were designed. A1 to A3 come from a second reading of the plan, S1 to S6 from the review of the first soft-start change, C1 to C6 from the review of the landed first cut, and V1 to V7 from the review of the changes that answered it (the latch-ring phase generator, the divided VCO, the soft start of the target and the divider's feedforward capacitor), DR11 to DR14 from a review of the landed circuit with one-cell start-up slices, and K1 to K4 from the review of the plan that answered them (boost nodes held at vin, a kick with its full swing from the first cycle, a capped VCO ceiling), and R1 to R5 from the review of the circuit as built for them (the kick from the other top plate, the VCO's capped ceiling and rising gain, the non-overlap delay in the plate driver, the new run lengths); for these the fix column says what was done on the schematic and what is still open. The last column names the bench, row or run that covers the finding; a row that is still open is on the open list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The output-switch command was the undelayed phase alone, so the PMOS also turned on before its bottom plate had risen. At tt, 0.5 ns of early conduction through 150 to 400 ohm sends 1 to 2 pC of a 3.9 pC packet back into the capacitor and on through the charge switch into vin.
     - serious
     - The command is the undelayed phase AND the bottom plate sensed high at the cap-driver output, so the switch turns on after the plate has risen and off before it falls.
     - reverse_charge row at every corner (load bench); phase_gen bench margins at every corner; switch_timing row at slow_cold and fast_hot (both edge margins positive).
   * - DR2
     - With an NMOS-input OTA at a 0.8 V common mode, vctrl cannot go below about 0.55 V at fast_hot, and a VCO whose current an NMOS sets still runs near 100 MHz there. That is above the rate 0.1 mA needs, so the loop rails and vout rises to 2.2 to 2.5 V.
     - serious
     - The VCO current is set by a PMOS referenced to vdd. A higher vctrl slows the VCO, and the top of the OTA's swing stops it at every corner.
     - vco bench (rate against vctrl, stop_v and clamp_v) and ota_dc bench (out_max_v) at the three corners; vctrl is printed in the load and idle benches.
   * - DR3
     - Cap drivers sized for edges at a tenth of a packet interval need about 30 mA into 11 pF at slow_cold. They would take 260 to 640 uW and pull efficiency to 61 % at tt and 48 % at slow_cold.
     - serious
     - The edge rule is dropped. The last driver stage only has to be small beside the switch it works against, so the plate settles inside its phase, and its power (8 C_drv vin^2 f) is counted at every corner.
     - cap_driver bench (energy a cycle less C vin^2) at tt and slow_cold; efficiency rows at every corner.
   * - DR4
     - The level shifters draw from the well node, which floats while the top plate and vout are within a threshold of each other. Charging a 35 fF gate from a well of similar capacitance pulls the well down and leaves the switch partly on when its plate falls.
     - serious
     - Each well node has a reservoir capacitor of at least ten times the output switch's gate capacitance, counted in the MIM budget.
     - switch_charge bench (gate_droop_v) at every corner; the load bench prints well, gate and top plate of one switch.
   * - DR5
     - The charge NMOS has its bulk at vss. At slow_cold its threshold with 1.14 V of source-bulk bias is about 1.09 V, so a gate taken from the other top plate stalls the plate 0.1 to 0.19 V below vin and the pump cannot give 0.5 mA. A gate boosted to 3 vin would put 3.5 V across the oxide at fast_hot.
     - serious
     - Each charge-switch gate rests at vin and is kicked by a vout-level swing through a boost capacitor to about vin + vout while its plate charges. Every hv gate-source and gate-drain voltage stays at or below 3.3 V.
     - switch_charge bench at slow_cold (top_charge_end_mv within 30 mV of vin) and hv_stress_v at every corner.
   * - DR6
     - When en rises with vout near 0, the first packet pulls a top plate to about vout and the falling bottom plate then drives it to about -1.1 V, forward-biasing N+ junctions into the substrate for several packets. A shorted output has no current limit.
     - serious
     - vout is precharged to within 0.3 V of vin before the first packet (the precharge switch is on while en is low and for eight VCO cycles after it rises), and the VCO ceiling is capped, which bounds the short-circuit current.
     - precharge bench; startup_top_plate row (ramp bench) and restep_top_plate row; the en-toggle bench, not yet run on the current netlist (open list).
   * - DR7
     - The trim is picked at 27 C and 1.2 V, where the VCO runs near 64 MHz, while slow_cold needs about 160 MHz. With a 34 dB OTA and 300 to 600 MHz/V, vctrl moves by 0.33 to 0.67 V, which is -0.8 to -1.7 % at the output, and -1.9 % with the trim residue.
     - serious
     - The trimmed-error budget is 0.25 % residue, 0.75 % finite loop gain and 0.5 % offset and ratio drift. OTA gain times VCO gain is at least 20 GHz/V at each corner's operating point.
     - The model bench with 30 samples at every corner prints the finite-gain term. The model is not built yet (pending).
   * - DR8
     - At 0.5 mA the pump's output pole (0.9 to 2.4 MHz) sits at or above the planned crossover, so the crossover at slow_cold drops to 0.07 to 0.16 MHz and settling takes over 5 us, while at fast_hot and 0.1 mA the phase margin falls to 37 to 42 degrees.
     - serious
     - Compensation is designed on the full plant over corners and loads (0.1, 0.3 and 0.5 mA): crossover of at least 0.3 MHz at slow_cold and 0.5 mA, and at least 45 degrees at fast_hot and 0.1 mA.
     - Step bench at every corner. The model's phase margin over the load grid is not built yet (pending).
   * - DR9
     - At slow_cold the ring runs near 320 MHz, so an 8 us whole-circuit run holds over 25,000 ring transitions and takes 8 to 25 CPU minutes, and the start-up run 11 to 37 minutes, against the 30-minute limit of a bench.
     - serious
     - The VCO runs at four times the cell rate, its ceiling is capped, steady-state runs start from .ic and last at most 4 us, and every heavy bench sets minutes. A 0.5 us slice was timed at each corner before the windows were chosen.
     - Slice timings in the design note; the wall time of the whole CI run in the README.
   * - DR10
     - Adding compensation, well reservoirs and boost capacitors to 96 pF of flying and 120 pF of output capacitance would put the MIM total at 98 to 103 % of the kit's recommended maximum for a chip (MIM.gR).
     - minor
     - Every cap_cmim counts in one MIM budget of at most 157,000 um2.
     - tests/test_mim_budget.py sums the cap_cmim area of the netlist.
   * - A1
     - The pump is sized at slow_cold, but slow devices are weaker still at 125 C. At ss, 125 C, 1.14 V and 0.5 mA the headroom of 0.28 V allows at most 560 ohm, while switch resistance rises 1.7 to 2 times from -40 to 125 C, so the output could sag to 1.91 to 1.96 V with every corner passing.
     - serious
     - The crossing is held as a project row of the load bench (slow devices, 1.14 V, 125 C). The switch_charge bench at that point gives 2004 ohm a cell at 50 MHz, against 1457 ohm at slow_cold.
     - output_slow_hot row (load bench at slow_cold with the temperature at 125 C).
   * - A2
     - When the load is removed, vout overshoots, vctrl rises and the VCO stops. Reapplying 0.5 mA then needs vctrl to fall by about 0.5 V through a slow OTA, and vout could fall below vin, so the first packets would pull top plates below ground.
     - serious
     - The VCO clamp holds vctrl 0.05 to 0.16 V above the stop point at every corner (vco bench), so vctrl has only that far to fall, and a drop through the 78 kohm zero resistor of 0.16 to 0.27 V is immediate.
     - restep_top_plate row (restep bench at slow_cold, where vctrl has the furthest to go) and the vco_stops row.
   * - A3
     - The start-up run stopped at 1.96 V, just before the saturated loop overshoots. With vctrl at its lower limit the VCO runs at its ceiling, the pump still gives about 2 mA at 2.0 V, and the output would head for about 2.5 V.
     - serious
     - Confirmed on the schematic: the first ramp run at tt, before any soft start, peaked at 2.16 V (+8 %), and a load run with en released 20 ns after the supplies at 2.21 V. The soft_start block now holds a floor under vctrl that falls at 0.1 to 0.23 V/us after en, which leaves +5 % at fast_hot and 0.5 mA (run load_fast_hot) and +16 % at no load (run idle_tt). Still open: the fix that holds at every load is a soft start of the target, a decaying current into the divider tap (design failures, no-load start-up overshoot).
     - startup_overshoot row (ramp bench run on 8 us past en) at every corner, on the open list.
   * - S1
     - The soft start was first planned as a floor under the compensation node. The reviewer worked out that the VCO's en-low pull-up already parks that node at the clamp, so the floor would never act in the ramp bench.
     - serious
     - The ramp bench at tt overshot by 8 % even so, because vctrl falls below the compensation node by the OTA current times the zero resistor. The floor now acts on vctrl itself.
     - soft_start bench (floor start and fall rate at every corner); startup_overshoot row.
   * - S2
     - A floor under the compensation node leaves vctrl 0.16 to 0.27 V lower, so the VCO would still start at 150 to 240 MHz against 64 MHz needed at tt.
     - serious
     - Floor moved to vctrl. The follower is wide, so its Vgs stays near threshold and the floor starts at 0.85 V at tt and 1.07 V at fast_hot, above each operating point.
     - soft_start bench; startup_overshoot row.
   * - S3
     - A load run measured 2.5 us after start-up could catch the output still moving by 10 to 14 mV/us, and the figures (and the 10 mV model agreement) would be taken on a moving output.
     - serious
     - The load measurement refuses a window whose cycle-averaged output moves by more than 2 mV/us, and prints the drift. The windows are placed from measured start-up times.
     - tests/test_measure.py (drift known answer, rising and falling outputs refused); load bench.
   * - S4
     - From a start that overshoots, the idle bench would measure a stopped pump while the divider slowly discharges the output.
     - serious
     - The idle measurement refuses a run whose output is more than 4 % from 2.0 V, and the soft start removes the overshoot.
     - tests/test_measure.py (high and low outputs refused); idle bench.
   * - S5
     - The restep run and the end of the ramp run were not defined.
     - minor
     - The restep bench removes 0.5 mA and reapplies it after the VCO has parked. The ramp bench stops 8 us after en and takes the final value over its last microsecond.
     - restep and ramp benches.
   * - S6
     - The step bench became the longest run, and the plan's CPU statement was out of date.
     - minor
     - Run times of every whole-circuit bench are recorded in the design note and the CI wall time in the README.
     - Design note, simulation section.
   * - C1
     - The VCO's clk reached the counters through a NAND of 0.15/0.5 um devices and one inverter, with edges of about 1 ns, and the runs at reltol = 1e-3 stopped at exactly these edges.
     - serious
     - clk now comes from a toggle flop through sg13g2_buf_2, and every latch and flop of the phase generator hangs on kit-cell outputs. The aborts had a second cause: a flip-flop stops the run when a step longer than about 100 to 200 ps reaches its clock edge, even with kit-cell edges (a lone sg13g2_dfrbp_1 behind two kit inverters). The whole-circuit decks cap the step at 100 ps, and the VCO's divider is the project's own flop with wire loads on its inner nodes (design failures, flip-flops under a long step, and kit divider flop at looser tolerances).
     - phase_gen bench at every corner; every whole-circuit run of CI reaching its end.
   * - C2
     - The start-up peak (+2.6 %) and the lowest top plate (-69 mV) were known at tt only.
     - serious
     - The soft start of the target replaces the floor under vctrl, and the load, ramp, restep and en_toggle runs print the start-up at every corner that their rows name.
     - startup_overshoot and startup_top_plate rows (ramp bench) at every corner: 0.01, 0.11 and 0.00 % overshoot at tt, slow_cold and fast_hot, lowest top plate -0.016 V; en_toggle rows at fast_hot in CI (1.85 us, +0.19 V); restep_top_plate at slow_cold by make heavy and on the open list.
   * - C3
     - Cells 1 and 3 were clocked on the falling clk edge of a VCO with 59 % duty (64 % at fast_hot), so the eight packets arrived 6.84 and 10.18 ns apart at tt, which explains the 26.7 mV ripple at fast_hot.
     - serious
     - The VCO divides a ring at twice the rate by two, so clk has 50 % duty, and the phase generator's latch ring takes both edges from one clock buffer. The plate edges are within 1.1 degrees of even spacing at every corner on the phase_gen bench.
     - phase_spacing row (phase_gen bench); interleave_even row (interleave bench, VCO and phase generator, eight spacings printed): 1.1 % at tt and 0.27 % at fast_hot; ripple row.
   * - C4
     - The vco bench reported a stop at 1.117 V at fast_hot while about 11 MHz still ran there, 20 mV under the clamp, and the clamp sank 0.3 to 1 uA in the VCO's low-rate range, so vfb - vref had to reach +85 mV at the 0.1 mA rate.
     - serious
     - The vco bench now fails when clk has an edge at its reported stop or when the rate drops abruptly to zero there. The starve mirrors are matched and a keeper switched by the ring parks it, so the rate falls smoothly to a stop that the clamp clears by 0.100, 0.055 and 0.104 V at tt, slow_cold and fast_hot. Still open: at the 0.1 mA rate the clamp draws 50 to 78 nA just below its onset, so vfb - vref is 9.0, 8.6 and 7.2 mV against the 6 mV of the row (design failures).
     - vco bench and vco_stops row; loop_dc_offset row (vfb - vref at the 0.1 mA rate at every corner), on the open list.
   * - C5
     - The step measurement counted the 0.1 mA level before the step as overshoot whenever it sat above the 0.5 mA level.
     - minor
     - Overshoot is taken from the post-step minimum on.
     - tests/test_measure.py (a higher level before the step gives no overshoot).
   * - C6
     - The README gave no cost per simulated microsecond, and the results table did not name the run of each figure.
     - minor
     - The README gives the CI wall time and the cost per microsecond, and its table names the run of each figure.
     - README.
   * - V1
     - With en released at 0.5 us into a 10 us supply ramp, the latches, the done flop and the VCO's toggle flop would come up in arbitrary states, done could skip the precharge, and the soft start's ramp would follow vdd and never lift the target.
     - serious
     - No circuit change. en must stay low for at least 0.5 us after vin and vdd reach their level (README, pins and operating conditions). Released sooner after a fast ramp, the VCO can stall at fast devices and 125 C, leaving the output at vin, and an unloaded output overshoots.
     - ramp bench (startup and startup_top_plate rows) at every corner; the fixture's whole-circuit runs (supplies in 20 ns, en from 0.5 us).
   * - V2
     - The VCO's ceiling is quoted at vctrl = 0, while the OTA's output cannot go much below 0.3 V. At slow_cold a VCO near 159 MHz at vctrl = 0.35 V meets 160 MHz at 0.5 mA with no margin.
     - serious
     - The vco bench fails when the rate at vctrl = 0.35 V, the OTA's lowest output, is under 176 MHz. The repaired VCO gives 186 MHz there at slow_cold, and the loop_dc bench puts the 0.5 mA rate (83 MHz) at vctrl = 0.61 V.
     - vco bench at every corner; loop_dc bench; load and step rows at slow_cold.
   * - V3
     - While en is low the precharge switch ties a loaded 2.0 V output back to vin, and a runt on en shorter than the en_late delay reaches the toggle flop, pre_on and the soft start but not the latches.
     - minor
     - The tie to vin while en is low is the precharge of the plan (DR6) and is kept. Runt pulses on en are outside the specification; en is a static enable.
     - en_toggle bench (en low for 2 us at 0.5 mA, fast_hot): recovery and lowest top plate.
   * - V4
     - If the keeper holds stage 1's output, the copy stage that feeds the flop, which shares stage 1's input, drifts while the ring is parked and can hand the flop a slow clock edge.
     - minor
     - The copy stage is gone. The NAND to the toggle flop takes ring2, which the keeper's own switch drives rail to rail, so a parked ring leaves the flop's clock at a rail.
     - vco bench (stop held with no clk edge); idle run.
   * - V5
     - The soft start's ramp and source currents follow k' and the threshold, so its timing and the target at en could spread more than the figures at three corners show.
     - minor
     - The spread is printed at every corner: the target is within 1 % of its final value 1.31 to 1.43 us after en.
     - soft_start bench, soft_start_target row.
   * - V6
     - The feedforward capacitor matches the divider at one trim code only; at the extreme codes a small slow tail of 0.2 to 0.3 us remains.
     - minor
     - None needed: the tail is a few percent of a step and settles well inside the 5 us of step_settling. The model will carry the capacitor.
     - step bench; the model (not built yet).
   * - V7
     - The precharge count after en is short (four rising clk edges), and what guards vout against the first packet is the precharge while en is low and the switch's drop at 0.5 mA.
     - minor
     - None needed: the precharge switch holds vout within 0.3 V of vin while en is low, and the count only covers the first packets.
     - precharge bench; ramp, restep and en_toggle top-plate rows.
   * - DR11
     - At slow_cold, one cell at 40 MHz into a quarter of the 0.5 mA load, the boost nodes floated near 0 V while en was low, and the kick, driven from vout (about 1 V then), lifted them only to 1.17 V, so vout collapsed to -1.45 V. Held at vin the slice started at 40 MHz but not at the 74 MHz ceiling, and slow devices at 1.14 V and 125 C collapsed at 40 MHz.
     - serious
     - Each boost node is held at vin by a weak PMOS whose gate is its own kick, so it is held while en is low and through the precharge count. The kick driver of each side runs from the other side's top plate, which sits near 2 vin while this side charges, so the kick has its full swing from the first packet whatever vout is. The load bench draws 0.5 mA from power-up through a kit MOS mirror that holds its current down to about 0.3 V.
     - startup_slice_output row (one cell at the 160 MHz clk ceiling from power-up, slow_cold at -40 and 125 C); load bench at every corner and output_slow_hot.
   * - DR12
     - From block figures, at slow_cold and 0.5 mA the loop never reached its zero (crossover about 0.26 MHz and a tail of 0.6 to 1.45 us), and at fast_hot and 0.1 mA the plant pole (0.13 MHz) sat below a zero that falls when hot (0.81 MHz), about 39 degrees.
     - serious
     - The zero resistor is rppd (45 kOhm, 41 to 49 kOhm over the corners) with 6.0 pF, designed on the plant over the DR8 grid in model/loop.py. The VCO's gain rises with its rate, so the plant gain stays up at the slow_cold 0.5 mA point while the OTA stays at five transistors. The model gives 0.44 MHz there, at least 51.8 degrees at every grid point and a slowest tail of 0.70 us; the grid is in the design note.
     - Loop grid in the design note (model/loop.py from block runs named in model/figures.toml); step bench at every corner; phase_margin row once the model bench runs (open list).
   * - DR13
     - The step bench stepped the load at 2 us, before the start-up had settled, and took ringing as a spread that a slow tail fills.
     - serious
     - The load steps at 4 us from a 0.1 mA output that the measurement refuses if it moves by more than 2 mV/us over the microsecond before the step. Ringing is the spread about the best exponential or straight tail fitted 4 to 6 us after the step.
     - tests/test_measure.py (slow tail without ringing in both directions, ringing on a tail, a moving pre-step output refused); step bench at every corner.
   * - DR14
     - The VCO ceiling was 424, 292 and 209 MHz at tt, slow_cold and fast_hot, three to five times the need, and switch timing was never run at the ceiling with vout near vin.
     - serious
     - A saturating NMOS in the control branch, set by a replica, caps the clk at 147 to 153 MHz at every corner and at ss, 1.14 V, 125 C. That is 1.2 to 1.5 times the 0.5 mA rate of slow devices (103 MHz at -40 C, 122 MHz at 125 C), since the plan's 110 MHz would leave the 125 C crossing short. The switch_timing bench runs at a 160 MHz clk with vout held at 2.0 V and at vin.
     - vco_ceiling row (vco bench at every corner); the eight switch_timing margin rows, both cases.
   * - K1
     - In the plan's answer to DR11 the kick drivers ran from a separate kick rail. Their level shifters would have to switch from that rail while it is still near vin at start-up, which the plan did not show.
     - serious
     - No separate rail. Each kick driver's pull-ups run from the other side's top plate, which is high exactly while its own side charges, and its pull-down is driven at vdd level, so the kick is held low while the top plates are still near ground.
     - startup_slice_output row; switch_charge bench (hv_stress_v) at every corner.
   * - K2
     - A kick rail made by cross-coupled rectifiers from the top plates conducts both ways and follows the delivering plate (2.00 to 2.12 V at ss, -40 C in the reviewer's slice), so its level is not a fixed supply.
     - minor
     - No rectified rail is built (K1). The kick follows the other top plate directly, and the boost capacitor (0.22 pF) lifts gn by about 0.85 of that swing.
     - switch_charge bench (charge_switch_settling at slow_cold, hv_stress_v at every corner).
   * - K3
     - A hold PMOS from vin to the boost node, with its gate at the kick, sees gn minus the kick while the kick is high and leaks at ff and 125 C.
     - minor
     - The hold is a minimum-width long device (0.3/2 um) with its bulk on gn, so its leakage only lowers gn towards the kick plus a threshold.
     - switch_charge bench at fast_hot (cell current and top plate at the end of its charge phase).
   * - K4
     - The plan quoted the slow_cold need as 21 MHz a cell in one place and 40 MHz in another, so the ceiling it derived was not consistent.
     - minor
     - The need comes from one bench: one switch cell and its plate driver giving a quarter of 0.5 mA into a held 2.0 V, swept over its period (copies of the switch_charge deck, schematic, runs build/need_new/need_CORNER). With the cell as built that is about 58, 103, 122 and 32 MHz of clk at tt, slow_cold, ss at 1.14 V and 125 C, and fast_hot. The cap follows from the largest of these.
     - vco_ceiling row; design note, VCO.
   * - R1
     - At slow devices, 1.14 V and 125 C and 0.5 mA the one-cell slice gives 1.993 V at 160 MHz of clk, so the cell's output resistance (2.3 kOhm) asks for about 170 to 183 MHz to reach 2.0 V, above the ceiling. The loop would then sit at the ceiling with no gain at that crossing.
     - serious
     - No change. In the whole circuit at that crossing the output settles at 1.9895 V (-0.52 %) with vctrl at 0.70 V, far above the OTA's lowest output of about 0.35 V, so the loop regulates below the ceiling (load run of 7 us, schematic, run build/r2/load-sh). The slice runs one cell at a fixed 160 MHz into a fixed 0.125 mA for 2 us, and its shortfall stays on the open list.
     - output_slow_hot row (load bench at slow devices, 1.14 V, 125 C, 7 us); startup_slice_output row (open list).
   * - R2
     - With vctrl at the fast end when en rises, the pump would run at the ceiling from the first packet, the output would overshoot to about 2.3 to 2.6 V at light load, and it would still be falling through the step bench's pre-step window.
     - serious
     - No change. The VCO's en-low pull-up parks vctrl at its clamp, and the soft start lifts the target at en, so the loop starts slow and follows the rising target. Run 1 (clean-clone CI run on commit 9089be8) shows start-up overshoots of 0.02 to 0.17 % in the ramp runs and 2.060 V at no load in the idle run. The 0.1 mA output before the step still moved by -2.7 to +5.4 mV/us with the step at 4 us, from a start-up overshoot of about 13 mV, so the step now comes at 4.5 us.
     - startup_overshoot row (ramp bench) at every corner; idle bench; the step bench's pre-step drift check.
   * - R3
     - The Vgs/R reference of the ceiling is a self-biased loop with no start-up element named, so it could rest at zero current, with no clk, and the precharge would never release.
     - serious
     - No change. The reference is fed by XFEED, a copy of the replica current that the bias block's resistor-fed diode sets, so it has no zero-current state while the bias runs. Every whole-circuit run starts from 0 V, and the ramp runs from a 10 us supply ramp at every corner, and every one of them started.
     - vco bench (vco_ceiling row) at every corner; ramp bench (startup row) at every corner.
   * - R4
     - At fast devices and 1.32 V the boost lifts gn to about 3.57 V against vss, and at the start of the charge phase the charge switch's gate-source voltage reaches about 2.88 V, above 2.75 V on a 0.45 um device, against the plan's rule of at least 0.6 um there.
     - minor
     - Not fixed yet. A 0.6 um switch or a smaller boost ratio is the fix, and either costs on-resistance at slow_cold. The largest hv gate voltage on the switch_charge bench is 2.87 V at fast_hot, under the 3.3 V row (run 1). The item is on the open list.
     - hv_stress row (switch_charge bench); open list, charge_switch_gate_length.
   * - R5
     - The longest runs were expected to exceed the CI aim on their own.
     - minor
     - Whole step runs and the 125 C load run do not fit CI's 120 minutes; a one-minute budget ends them there, their rows stay open with figures of whole runs (make whole), and the ramp's supply ramp runs under a 10 ns cap.
     - README (CI wall time); design note, simulation; open list.
