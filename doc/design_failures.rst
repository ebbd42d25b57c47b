Design failures
===============

Each failure met while building the first cut, with its cause and the fix. Figures are from the block benches named, on the schematic.

Switch cell
-----------

Well sat under vout
   A bulk switch made of two PMOS gated by top plate and output leaves the well floating while the two are within a threshold of each other. The well sat about 0.2 V under vout and 9 % of the delivered charge came back (switch_charge bench). The well is now switched by the gate shifter itself: it follows the top plate while the switch conducts and vout while it is off.

Level shifters too slow
   The first shifters took about 1 ns at slow_cold, so the charge switch was still on when its plate rose. The critical edges were moved onto the NMOS-pulled latch node, tapered inverters drive the gate, and the hv PMOS use their minimum length of 0.4 um.

Gate charge counted as reverse current
   Refilling the well through the output port showed up in the switch current probes as returned charge. The refill now comes from the vout supply port, so the probes see only the switch.

Boost nodes floated while en was low
   While en is low both kicks are low, so the two gates of the cross-coupled NMOS clamps were equal, the clamps were off and both boost nodes floated. In the startup_slice bench (one cell at 40 MHz into 0.125 mA from power-up) gn sat at 0.015 V and the top plates at 0.04 to 0.12 V when en rose. The first kicks came from a vout of 1.04 V through a shifter that barely switches at -40 C and lifted gn to only about 1.1 V, so the top plates charged a little more each packet and the output sat near 1.04 V for about 300 ns before the boost built up (1.9 V reached 332 ns after en at slow_cold and 397 ns at 125 C, runs build/slice_old_sc). With less margin the old cell collapsed: with vout at 0.95 V at en the output fell to 0.003 V (run build/slice_old_sc_low, r_share 1500 ohm), and so it did with the clock at the old 74 MHz a cell (run build/slice_old_sc_74, t_clk 3.38 ns). This is the start-up into a constant 0.5 mA at slow_cold below.

   Each boost node now has a weak PMOS hold to vin gated by its own kick, and each kick driver runs from the other side's top plate, which is high while its side charges. The first kick then swings about 2 V whatever vout is, and gn reaches 2.9 V on the first packet. The slice reaches 1.9 V 138 ns after en at slow_cold and 184 ns at 125 C (runs build/slice_new_sc), starts from 0.95 V at en in 145 and 184 ns (run build/slice_new_sc_low), and starts at 74 MHz a cell at slow_cold, in 135 ns (run build/slice_new_sc_74). At 74 MHz and 125 C it ends at 1.925 V, because slow hot devices give less current above about 45 MHz a cell, not because of the start-up.

Hold alone left the first kicks short
   A hold to vin with the kick still on vout started the slice at 40 MHz a cell from 1.04 and from 0.94 V, but the first kicks swung only 0.6 to 1.2 V, and at 74 MHz a cell at slow_cold the output collapsed to 0.05 V (schematic, scratch runs build/alt/s_h_sc, s_h_sc94 and f_h_sc). The kick now comes from the other top plate.

Boost ratio and switch width
   Kicked from the top plate, the old 0.35 pF boost capacitor lifts gn by 0.9 of a kick of up to 2 vin, and the cell lost 0.7 % of efficiency at 16 MHz at fast_hot (scratch run build/alt/c_v1_fh). A 0.15 pF capacitor with the 12 um switch gave 0.139 mA at ss, 1.14 V, 125 C and 40 MHz against a held 2.0 V, less than the old cell's 0.140 mA, and the slice's output was only 2 mV over 2.0 V at 1.2 us (switch_charge bench at a 25 ns period, scratch runs build/alt/h_v3, h_old and s_v3_sh). A 16 um switch with a 0.22 pF capacitor gives 0.148 mA there, and 20 um 0.151 mA for 0.2 % less efficiency at 16 MHz (runs build/alt/h_w16b12 and h_w20b12). The cell uses 16 um and 0.22 pF.

Kick stages over 2.75 V on the top plate
   With the kick driver on the other top plate, its latch nodes undershoot by about 0.25 V when the latch flips, while that plate sits at 2.6 V at fast_hot, and the gates of the latch pull-ups, the stage and the kick PMOS saw 2.78 to 2.84 V (switch_charge bench at fast_hot, scratch runs build/alt/d_v3_fh and c_new_fh). Those devices are now 0.6 um long. The longer devices make the undershoot a little larger (2.84 to 2.87 V), and two more devices that pull the kick down from the stage as before save 0.16 % of efficiency at slow_cold, which is not worth them (run build/alt/c_newk_sc).

Output-switch shifter over 2.75 V with the output unregulated
   In the startup_slice bench at fast_hot the output runs open loop to 2.45 V, the wells sit near 2.6 V, and the latch pull-ups of the output-switch gate shifter saw 2.81 V, with the old cell as well (2.82 V, run build/slice_old_fh). Their length is now 0.6 um, as is that of the kick latch's second pull-up. The longer pull-ups of both latches cost about 2 % of cell current at ss, 1.14 V, 125 C and 40 MHz (0.144 against 0.147 mA, scratch runs build/alt/h_cur and h_l4) and saves 0.2 % of efficiency at 16 MHz.

Precharge held vout at vin after en rose
   The precharge well floated once the switch turned off, the 0.4 pF pass gate drained it, and the half-on switch clamped vout to vin. A weak device ties the well to vout while the switch is off. The precharge bench checks this turn-off (the old netlist leaked about 148 uA there).

Loop front end
--------------

Bias current spread 3x over corners
   A diode in moderate inversion and rhigh alone moved the current by about 3x. A long, narrow diode (1u/12u) in strong inversion near its zero-temperature-coefficient point holds it to 2.3 to 4.8 uA.

Divider ratio drift at 125 C
   Junction leakage from the well of 2 um transmission-gate PMOS into the taps raised the code-8 ratio by 0.21 % at fast_hot. The PMOS are 0.5 um wide now (+0.026 %).

Divider steps spread under mismatch
   With 0.5 um tap segments the rhigh mismatch spread the code steps from 0.43 to 0.61 %. Segments are 2 um wide, which holds them to 0.48 to 0.52 %.

Clock path
----------

VCO ceiling spread
   A plain limiting PMOS moved the ceiling by more than 2x across corners. A Vgs/R reference (a weak-inversion NMOS against rhigh) sets the limit current, and the spread is about 15 %.

VCO kept crawling near its stop at 125 C
   Leakage through the starve devices kept the ring running at several MHz just below the stop. A small pull-up holds one ring node until the stage current exceeds it. The first vco bench let a crawl just below the clamp pass as long as the clamp check saw no edge, and reported a stop at 1.117 V at fast_hot where about 11 MHz still ran; the bench now fails on any clk edge at its reported stop.

VCO mirrors sized for another bias diode
   The VCO's two mirrors of nbias (the clamp replica and the offset that stops the ring) were sized for a 1u/2u diode, while the bias block uses 1u/12u. The offset then took about six times its current, and the ring sat stopped at vctrl = 0.55 V at tt in the first whole-circuit run. Both mirrors are now sized against the 1u/12u diode, and the offset is a quarter of the bias current, which also keeps the stop below the clamp at fast_hot.

VCO limit reference rang
   With XREF moved into moderate inversion and its resistor lengthened to 600 um of rppd, the Vgs/R cell of the ceiling oscillated at about 50 MHz at tt. ref_res swung between 0.23 and 0.39 V, and at the ceiling the clk period moved by up to 7 % from one period to the next (schematic, scratch runs build/scratch/runs/wave2_vB_tt and periods_vB_tt). The loop around XREF integrates on ref_drain, and its second pole, at ref_res, had come down with the larger gate and resistor. 74 fF of MIM on ref_drain holds it, and the period now moves by 0.4 % (run build/scratch/runs/periods_v9_tt).

Ceiling reference slow to start
   With the 74 fF on ref_drain tied to vss, the Vgs/R cell needed about 0.7 us to come up from 0 V at slow_cold, because only the feed current, 0.06 uA there, charged it. The loop_dc bench starts its VCO copy from 0 V with uic and measures from 0.5 us, so it found no clk at any vctrl at slow_cold and lost the 0.5 mA point at tt (runs build/loopdc1_sc and loopdc1_tt). The whole circuit releases en 0.5 us after the supplies and would have started the pump late. The capacitor now goes to vdd, which lifts ref_drain with the supply, and the ceiling gate is within 25 mV of its final level 0.2 us after the start at slow_cold (scratch run build/scratch/ld/fit2).

Ring stalled at fast_hot when enabled at the ceiling
   Without a capacitor on the replica gate, nstarve kicked the gate up by 130 mV through XCEIL when en rose with vctrl at 0 V. The ring started at about twice the ceiling and at fast_hot settled onto its balance point within 15 ns, with every ring node near 0.77 V and no clk edge in the next 300 ns (schematic, scratch run build/scratch/runs/wave_v9_fh). 0.1 pF on the gate cuts the kick to a rate 1 to 2 % fast that fades in about 100 ns.

en released at the end of a fast supply ramp
   With vin and vdd ramped from 0 V in 1 us and en released at the end of the ramp, the ceiling reference has not settled when the ring starts, so the ring starts far above its ceiling. At fast devices and 125 C, at 1.32 V and at 1.14 V, it gave a few clk edges and then stalled at its balance point, as in the failure above. done then never counts its four edges, pre_on stays high, and the precharge switch holds the output at vin with 0.5 mA drawn. At tt with no load the same early en let the output overshoot far past the 3 % of the start-up row. With en held low 0.5 us after the ramp, every one of these cases starts. These runs are not among the project's benches and their waveforms are not kept. No bench of the project releases en that early after a fast ramp, so none showed it. The circuit is unchanged, and the README asks for en low for at least 0.5 us after vin and vdd reach their level.

Cliff check lost its reference at fast_hot
   With the reference alone the fast_hot ceiling was 95 MHz. The vco bench takes the gain for its check at the stop from 30 MHz up to 90 % of the rate at vctrl = 0.35 V, so that range ended at 86 MHz, the mean gain fell from 344 to 292 MHz/V, and the rate 20 mV below the stop, 6.45 MHz and no faster than before, failed the check (run build/vco2_fh). A thick-oxide NMOS beside XCEIL now lifts the fast_hot ceiling to 147 MHz, and the rate 20 mV below the stop, 6.48 MHz, passes against a limit of 7.07 MHz (run build/vco5_fh).

Two delay cells a slice
   Cutting each slice's non-overlap delay from three kit delay cells to two left 0.76 ns between a switch command going off and its plate moving at fast_hot, where the delay cells are fastest, under the 0.8 ns the phase_gen bench asks. Every slice keeps three. The en delay likewise keeps three: with two, the commands were off only 0.60 ns before the plates dropped at tt.

Non-overlap delay moved into the plate driver
   Each chain now has one kit delay cell, and the plate driver's first stage (NMOS 0.3/2.5 um, PMOS 0.6/1.5 um) carries the rest of the non-overlap delay, which saves 15 delay cells a phase generator and 19 % of the CPU time of a pump slice at tt (314 against 389 s for 1.3 us at a 56 MHz clk, runs build/speed/slice_new and slice_base). The slower plate edge costs a little current at the VCO's ceiling. At slow devices, 1.14 V and 125 C the one-cell start-up slice at 40 MHz a cell ends at 1.993 V, where it gave 2.021 V with the old driver (startup_slice bench, runs build/b1/startup_slice-slow_cold and build/slice_new_sc), under the 2.0 V of its row. That clock is above the VCO's ceiling at that point (152 MHz), and in the whole circuit the output_slow_hot run answers whether the pump still carries 0.5 mA there. The row stays open.

Phase latches without reset
   Replacing the falling-edge latches by the kit latch without reset (four transistors fewer) shortened the precharge count to three clk edges: a latch released while clk was high took its first value at once. The latches keep their reset.

VCO gain without the offset device
   To make the gain rise with the rate we first shortened XRDEG to 100 um (52 kOhm), cut XCTL from 32 um to 8 um and dropped XOFF. In hand DC sweeps of the control branch (schematic, runs build/explore/CORNER_A.sp against CORNER_386.sp for the old circuit) the ring current at the ff 125 C stop fell to a few tens of nA, so the stop moved from 1.127 V up to about 1.237 V, on top of the clamp. XOFF stayed in.

Shorter XRDEG alone
   With XRDEG at 100 um and XOFF still on ctl_drain (runs build/explore/CORNER_E.sp), the slope of the ring current 20 mV below the stop grew 2.1 times at fast_hot, about as much as the slope at the slow_cold 0.5 mA point (2.8 times). The offset device keeps the control current near 0.4 uA at the fast_hot stop, so XCTL runs at a high gm there and the shorter resistor raises the gain near the stop as much as at the top. XOFF now draws from ctl_src, where it shifts the curve by its current times XRDEG and leaves the ring current to fade in weak inversion.

Wide control PMOS with XOFF on ctl_src
   Moving XOFF to ctl_src with the 32 um XCTL and a 100 um XRDEG (runs build/explore/CORNER_B.sp) put the fast_hot stop at 1.233 V, at the clamp, and raised the tt 0.1 mA point by 66 mV, which would raise the loop's offset through the clamp current. XCTL is now 4 um and XOFF 2 um wide, which puts every stop and 0.1 mA point at or below its old vctrl.

Whole-circuit simulation
------------------------

Start from an operating point
   The whole circuit has no operating point that ngspice can find. With en low it fails in gmin and source stepping (floating divider taps), and with en high the ring has no stable point, so a run started from .ic without uic stopped with "timestep too small" within a few nanoseconds. An .ic on every node of a state that a run reached with en low does give an operating point: the ramp bench's second part starts that way from the end of its supply ramp (design note, simulation).

Start from .ic with uic
   With uic, ngspice starts the inner nodes of every OSDI device (the PSP gate and bulk nodes, the resistors' thermal nodes) at 0 V, whatever .ic says of the terminals. The first time step then threw the circuit away from its start state: en dipped to 0.17 V, the precharge count restarted and dumped vout into vin (2.0 V to 1.3 V in 60 ns), and the phase counters took arbitrary states. Every such run stopped with "timestep too small" somewhere between 0.07 and 0.7 us. Runs now start from all nodes at 0 V, the supplies ramp in 20 ns, and en is held low (benches/fixture.sp), which is a state the circuit really passes through.

Start-up overshoot
   With en released 20 ns after the supplies, the compensation node was still near 0 V, the VCO started at its ceiling and the output reached 2.21 V (+10 %). The OTA, with its tail in triode, then recharged the compensation capacitor at only 0.2 V/us, so the output stayed high for about 1.5 us. Holding en low for 1.5 us lets the VCO's en-low pull-up park the compensation node at the clamp, but the first ramp run at tt still peaked at 2.16 V (+8 %), because the OTA pulls vctrl below the compensation node by its tail current times the zero resistor as soon as en rises. A first soft start under the compensation node was reviewed and moved to vctrl itself (spice/soft_start.spice): a floor that starts above the operating point and falls at 0.1 to 0.23 V/us. At 0.5 mA the start-up peak at fast_hot is now 2.12 V (+5 %, run load_fast_hot), which still misses the 3 % of the project's row.

Timestep too small at a clock edge
   With the trapezoidal method at reltol = 5e-4, and with gear at 5e-4 in the whole circuit, a step of 0.2 to 1 ns now and then crossed a flip-flop's clock edge, and no smaller step from that point converged, so the run stopped with "timestep too small". gear at reltol = 1e-4 with a 0.2 ns step cap ran the first cut through, but with en at 0.5 us a 2 ns cap stopped it at the VCO's first edge, and the divided VCO stopped it even with the 0.2 ns cap (run LC0, at 1.10 us). The cause is ngspice's charge tolerance: the default chgtol of 1e-14 C is more than a femtofarad node holds, so the truncation-error control lets a step of a nanosecond cross the edges of the ring and of the kit cells, and the latch or flop that the edge reaches switches inside the step. Every run now uses chgtol = 1e-16 C, and the whole-circuit decks run at reltol = 1e-3 with a 0.2 ns cap; at 2e-3 the load and step runs at tt and fast_hot still stopped, between 0.9 and 1.9 us. The charge tolerance only hid the fault by keeping steps short near small nodes: its cause is a kit flip-flop whose clock edge a long step reaches (flip-flops under a long step, below), and the whole-circuit decks now cap the step at 100 ps and keep ngspice's default chgtol.

Flip-flops under a long step
   The "timestep too small" stops come from the kit's flip-flops when a long step reaches their clock edge, not from the charge tolerance alone. A sg13g2_dfrbp_1 toggle alone, clocked through two kit inverters from a 100 MHz sine, stopped within 2.1 us under a 1 ns step cap with gear and trapezoidal integration and with chgtol from 1e-14 to 1e-16 C; neither itl4 = 100, gmin = 1e-10 nor rshunt = 1e9 cured it, and only backward Euler ran through, with 41,469 points. Under a 200 ps cap two of five settings stopped, and under 100 ps and 50 ps none did (runs build/s26/ff/run_*). Clocked from a pulse source, whose edges are breakpoints, the same flop ran through at 1 ns, which is why a pump slice clocked from a source ran at a 1 ns cap while every whole-circuit run at 1 ns or 0.5 ns stopped between 0.59 and 0.74 us, as the VCO's first edges reached its divider (runs build/s25/s26-W1tt, W1sc, W1fh, W2tt, W4tt and X1tt), and three at 0.2 ns stopped at 0.84, 1.33 and 2.03 us (runs s26-X5fh, X2tt and W3tt). The VCO alone stopped the same way at 1 ns and ran through with its flop replaced by an inverter (runs build/s26/vv/run_noflop_*). The decks therefore cap the step at 100 ps, and within that cap the charge tolerance can be 1e-15 C.

Trapezoidal ringing in the switch currents
   With the trapezoidal method, chgtol 1e-15 C and the 100 ps cap, the load run at fast_hot took 1,032 CPU s against 2,909 s in the CI run on commit 059e709, and its output, ripple and efficiency agreed within 1 mV, 0.2 mV and 0.1 % (schematic, run build/s25/s26-Y2fh). Its reverse charge read 10.3 % against 1.75 %: the current in an output switch changed sign at 5,894 of its 6,943 points in the measured 0.5 us, against 151 of 25,295 with gear (run build/s25/V3), which is the trapezoidal rule's ringing on a capacitive branch. The decks use gear.

No-load start-up overshoot
   The soft start paced the VCO, not the output. At no load any VCO rate is too much: at tt the pump started at 2.6 us, the output passed 2.0 V within 0.3 us and stopped at 2.32 V (+16 %), and only the 1 uA divider then discharged it, over milliseconds (idle bench, run idle_tt). The soft start now lifts the divider tap with a decaying current, so the loop regulates the output along a rising target, and a 0.2 pF feedforward capacitor across the divider removes the tap's 140 ns lag. With that change the no-load output peaked at 2.018 V (+0.9 %) at tt (run IC3). The present circuit reads 2.060 V (+3.0 %) at tt in the idle run (schematic, clean-clone CI run on commit 9089be8), high by the loop's light-load offset (below).

Soft start hid the target under vin
   The first sizes of the soft start's source put the target about 0.8 V under vin at tt and slow_cold, and then raised it at about 3 V/us, faster than the loop follows. The source is now 0.25/10 um (0.57 to 0.84 uA), so the target starts near vin, and the ramp capacitor is 0.29 pF, so the target rises over about 1.3 us.

Slow tail after the start-up
   At 0.5 mA the output still rose by 2.75 mV/us 3 us after en at tt (run LC3), because the loop settles its last few millivolts with a time constant of about 0.5 us. The load measurement refuses a window that moves by more than 2 mV/us, so the load run was lengthened to 4.5 us rather than the gate eased. At slow_cold the tail is slower still: the output is at 1.9807 V at 3.5 us and 1.9895 V at 4.5 us, still rising by 6.2 mV/us, with vctrl at 0.50 V, well above the OTA's floor of 0.35 V (load run of the clean-clone CI run on commit 9a1cb2f). vctrl falls by only about 10 mV/us there. This matches the OTA's 10.7 uS at slow_cold (ota_ac bench, schematic, run build/lead/ota-slow_cold) driving the 3.75 pF compensation from the 4 mV that a 10 mV output error leaves on vfb. So the loop's last 20 mV take microseconds. The crossing at 125 C and the ramp run at slow_cold show the same tail. With the repaired VCO and the new OTA the crossing at slow_cold and 125 C shows the same tail: the cycle-averaged output is 1.9594, 1.9687, 1.9742 and 1.9778 V at 3.0, 3.5, 4.0 and 4.5 us, with vctrl falling from 0.663 to 0.646 V (schematic, run build/s25/r2-load-slow_cold_temp_125). The steps shrink by about 0.62 every 0.5 us, a time constant of about 1 us. That is the loop's integrator: vctrl moves at gm times the error on vfb into the compensation capacitor, and near the end the output moves only about 1.1 mV per mV of vctrl, so the time constant is Cc / (0.4 gm x 1.1) = 3.75 pF / (0.4 x 10.7 uS x 1.1), about 0.8 us. The same tail ended the ramp run at slow_cold with the output at 1.9772 V and still rising at 13.5 us, so the start-up rows there were refused (clean-clone CI run on commit 059e709); the ramp run now lasts 15 us and settles at 1.9859 V (clean-clone CI run on commit 525e96e). The fix is a smaller compensation capacitor with a larger zero resistor, or more gm, checked against the phase margin once the model exists. The loop model (design note, loop model) showed that no resistor and capacitor alone meet both ends: at slow_cold and 0.5 mA the pump and VCO are a flat gain of about 0.95, so the crossover is gm over Cc, while at fast_hot and 0.1 mA the pump is an integrator with 42 ns of half-packet delay, which needs the zero near 0.5 MHz; with the old OTA, rhigh or rppd from 40 to 200 kOhm and 1.5 to 9 pF, the best left 35 to 39 degrees with a crossover of 0.19 to 0.22 MHz. The OTA now raises its gm where vctrl is low (heavy load), and the model gives a crossover of 0.54 MHz there and a tail of 0.64 us, against 0.19 MHz and 1.18 us before. No whole-circuit run has checked it yet.

Soft start target slowed by the feedforward capacitor
   The soft start was sized before the 0.2 pF feedforward capacitor went across the divider. The lift left on vfb when the source turns off then decayed with a time constant of 0.42 us at slow_cold (soft_start run with a 0.25 pF ramp capacitor, schematic, run build/lead/ss/12.5-slow_cold), and the target reached 1 % of its final value 1.60 us after en at tt, 1.87 us at slow_cold and 1.55 us at fast_hot (clean-clone CI run on commit 9a1cb2f), against the 1.5 us of the project's row. A faster ramp hardly helped: with a 0.25 pF ramp capacitor slow_cold still took 1.78 us. Two more attempts failed. A source switched off sharply cannot settle slow_cold in time, because the lift at 250 ns is already 212 mV and the tap holds it with 0.4 us. A fixed kick of charge out of the tap, timed by a weak NMOS sink, overshot tt and fast_hot by up to 35 mV while slow_cold stayed short. A third attempt met the row and was taken back. It pulls the held charge out of the tap through an 84 fF capacitor, timed by a copy of the source into a resistor and ended sharply by two cross-coupled weak devices, and the target settled 1.21 to 1.23 us after en at every corner (soft_start bench, schematic, runs build/soft5/final_CORNER). But its end was steeper (0.87 V/us at tt, against 0.63), and at no load the pump slews the output at about 0.8 V/us even near the VCO's stop, so the output ran on to 2.124 V (+6.2 %) and the idle measurement refused it as out of regulation (idle bench at tt with the repaired VCO and the new OTA, schematic, run build/s25/r2-idle-tt). With the old soft start the same circuit peaks at 2.051 V and reads 7.6 uA (run build/s25/r2-idle-oldss). The row stays open. A fix must end the target both early and gently, or first cut the output's overshoot at no load (light-load offset of the loop, below).

Slow heavy-load tail with the old VCO gain
   With the five-transistor OTA and the VCO's old 200 kOhm degeneration, the load runs at slow_cold were still rising at their end: 1.981 V at 4.25 us, moving by 9.9 mV/us, at -40 C, and 1.969 V, moving by 11 mV/us, at 125 C, with vctrl falling by only about 30 mV/us (schematic, runs build/r1/load-slow_cold and build/r1/load-sh). The loop model had put the crossover there at 0.15 MHz. The VCO's gain now rises with its rate, which lifts that crossover to 0.44 MHz (design note, loop model), and the output_slow_hot run is 6 us long.

Step refused at fast_hot for too few periods
   At fast_hot and 0.1 mA the cell rate is about 2 MHz, so the microsecond before the step held fewer than three cell periods and the step measurement refused the run (run build/r1/step-fast_hot). The span before the step is now 1.5 us. In that run the 0.1 mA output also still fell by about 11 mV/us from 3 to 4 us (2.014 to 2.008 V). With the step at 4.5 us the fast_hot run is accepted and settles in 1.06 us (schematic, run build/r2/step-fast_hot).

Heavy-load gm boost in the OTA
   The plant's gain falls about tenfold from 0.1 to 0.5 mA at slow_cold, so with one gm the crossover there sits far below the 0.3 MHz aimed at. A PMOS on vdd with its gate on vctrl, mirrored four to one into the OTA's tail, raised gm from 15 to 37 uS where vctrl is low, and the loop model gave 0.54 MHz at slow_cold and 0.5 mA with 51.4 degrees at worst (model/loop.py with the figures of runs build/final6/comp-CORNER and build/final/ota_ac-CORNER). It made the OTA eight transistors where the specification asks for a five-transistor OTA, drew up to 44 uA while vctrl sat low at start-up, and its mirror's delay read as negative capacitance on vctrl. It was taken out before any whole-circuit run. Without it the model gives about 0.15 MHz there, and the extra gain is sought in a VCO gain that rises with its rate.

Start-up into a constant 0.5 mA at slow_cold
   Started with the 0.5 mA sink of the load bench already drawing, the doubler does not start at slow_cold (schematic, load run at slow_cold with chgtol 1e-14, run build/s25/s26-Ksc). While en is low the precharge holds the output at 1.04 V against the sink. When the pump starts at 0.75 us the output falls instead of rising: to 0.53 V at 1.0 us and under 0 V at 1.15 us, and it ends at -1.45 V with vctrl at 0 V and the VCO at its ceiling (74 plate edges in 0.5 us, against 14 at tt). The top plates stay near 0.5 V instead of vin. The charge switch's boosted gate never reaches its working levels: in the first cycles gn_a0 swings between 0.03 and 0.36 V while its plate is high and reaches only 1.22 V, 0.08 V above vin, while its top plate charges, so the top plate rises from -0.1 to only 0.33 V in 43 ns. The boost node sits at 0.98 V, under vin, when the pump starts, and only the cross-coupled clamp devices lift its low level towards vin, each while the other side's boost is high. Their kick comes from vout, about 1.0 V here, and at -40 C it barely clears the thick-oxide NMOS threshold, so the boost does not build up, the pump delivers less than the sink takes, and the output and the kick fall together. With a resistive load the ramp run starts at slow_cold (4 kOhm, 1.96 V crossed at 12.6 us in the CI run on commit 059e709), and with the old VCO the same load run reached 1.9895 V at 4.5 us (CI run on commit 9a1cb2f); what tipped it since has not been found. With the VCO at its ceiling the run costs about three times as much as at tt; the load run at slow_cold that its CI budget ended on commit 059e709 progressed as slowly, but whether it had collapsed was not read. The cause was the floating boost nodes and the vout-fed kick, and both are fixed in the switch cell (switch cell, boost nodes floated while en was low). The load run at slow_cold has not been repeated with the fix.

VCO short of the 0.5 mA rate at slow_cold
   At slow_cold the divided VCO gave 159 MHz at vctrl = 0.35 V, the lowest output of the OTA, because the reference's degeneration left the slow corner on its gain slope (vco bench). The repaired VCO gives 186 MHz there, and the 0.5 mA rate at slow_cold (83 MHz) needs vctrl = 0.61 V (loop_dc bench).

VCO stopped abruptly at fast_hot
   At fast_hot clk went from about 60 MHz to zero within some 20 mV, about 130 mV before the starve current reached zero, so the loop could only switch the VCO on and off there: the output cycled between 1.87 and 2.12 V with vctrl near 0.98 V (load run of the CI attempt on commit 875ba49). The PMOS starve current was 1.85 to 3.6 times the NMOS one, because the mirror pairs had unequal geometry and drifted apart in weak inversion, so the ring's swing shrank towards vdd and no longer crossed the NAND's threshold. Every mirror is now built from the same 0.3/0.5 um finger, and the load run at fast_hot regulates.

VCO repair
   These failures were met while building the repaired VCO (vco bench, schematic, runs build/vco4/vco-CORNER):

   - Even with matched mirrors the starved stages settled at a mid-rail balance point near the stop, and the copy stage lost its swing first. The keeper is now switched by ring2, so it regenerates, and the NAND takes ring2 directly.
   - A fixed 0.4 uA offset from a thin-oxide device brought the stage current to zero at full slope at slow_cold. A thick-oxide offset device near its threshold acts at fast_hot only.
   - With the offset gone the tt ceiling rose to 424 MHz, and the 0.5 um NAND swung only to 0.66 V, so the divider stopped at vctrl 0 and 0.2 V. The NAND now has short devices.
   - With the matched mirrors the gain at tt rose to 732 MHz/V. A 350 um XRDEG and a 32 um XCTL bring it to 608 MHz/V and keep 186 MHz at vctrl 0.35 V at slow_cold.

Load run stopped at the divider flop's clock edge
   With the repaired VCO the load run at tt stopped with "timestep too small" at 3.53 us, reported at node vin, at the same time in two runs (build/s25/D1 and a clone with the repair). The run saved the ring and divider nodes, and at that instant buf2 falls and the divider flop's clock starts to rise. Relaxed tolerances (vntol 5e-5, abstol 1e-11, rshunt 1e11) stopped it earlier, at 1.97 us (run build/s25/V2). A 50 ps step cap ran through to 4.5 us (run build/s25/V3, 3,944 CPU s) and reached each point about 10 % later in CPU time than the 0.2 ns run that stopped, so the load deck caps its step at 50 ps.

Long OTA pair slowed the OTA
   The 2u/16u pair, chosen for gm near 10 uS at 1.5 uA a side, put half a picofarad of gate on its tail node against 2 gm. The short-circuit gm lagged 7 degrees at 1 MHz and 21 at 3 MHz, a pole near 7 MHz (6.2 to 8.3 MHz over corners, ota_ac bench with out held, runs build/base/ota_ac2-CORNER), while the mirror node alone rolls off near 13 MHz, which the bench used to report as the second pole. With that phase the old loop had 34 degrees at fast_hot and 0.1 mA in the model. A 1u/4u pair at the same current brings the pole to 15 MHz or more.

Light-load offset of the loop
   The loop_dc bench found vfb - vref at the 0.1 mA rate of 13.1 mV at tt, 11.5 mV at slow_cold and 21.4 mV at fast_hot (schematic, runs build/ota5/base_loop_dc_CORNER), where 6 mV is the project's row. The OTA's gain collapsed at the top of its output range: the 3u/4u mirror load ran in strong inversion with its mirror node near 0.6 V, so at light load the output branch had only 0.21 to 0.37 V and sat near triode. A wide, short load near weak inversion (20u/2.5u) raises the mirror node and lowers the saturation voltage, and the offset fell to 9.0, 8.6 and 7.2 mV. The rest is the 50 to 78 nA that the VCO's vctrl clamp draws just below its onset at the 0.1 mA point, which costs I/gm of 6 to 7 mV at vfb; in a run with a VCO copy without the clamp the old OTA gave 5.8 mV at tt (build/ota5/scratch). The same current sets the no-load output: parked just above the stop, the VCO's clamp draws about 140 nA at tt, which holds vfb some 14 mV above vref, and the idle run reads 2.046 V at 2.5 to 4 us (run build/s25/r2-idle-oldss). A second attempt, not in the tree yet, lowers that current: a reference diode twelve times wider than the first (72u/0.5u) and a wide, short clamp (6u/0.3u) that stays in weak inversion up to the OTA's tail current, so its leakage falls steeply below the clamp level. On the block benches it gives 4.2, 3.6 and 4.0 mV at the 0.1 mA rate with the clamp 0.107, 0.052 and 0.121 V above the stop, and every check of the vco bench passes (schematic, runs build/clamp5/loop_dc_CORNER and vco_CORNER; saved as build/clamp5/clamp.patch). Its first candidate raised the clamp to 0.90 V at slow_cold, and the loop_dc sweep then lost its DC solution near vctrl 0.89 V, where the ring's balance point lies. The same runs show 23.2 uA into the VCO at its stop at fast_hot against 7.5 uA before, with ring2 parked at 0.60 V, not yet explained, so the whole circuit has not run with it. One device cannot both hold the OTA's full tail under the OTA's top at fast_hot and leak little 0.14 V lower, because it rises at most e-fold per kT/q (34 mV at 125 C); a clamp with gain would need two more devices and a check of its own loop.

CI past its time
   CI's clean-clone runs ended by its 120-minute limit, or in SIGNOFF FAIL when a whole-circuit run passed its 115-minute budget, last the load run at slow_cold, which needs 7,474 s of analysis at ngspice's truncation-error factor of 7 (run build/Lsc). Cause: at the decks' tolerances the whole-circuit and block runs needed more CPU time than eight of CI's cores give in 120 minutes. Fix: the ramp's supply ramp runs under a 10 ns cap and hands its end state to the start-up, the block benches with no VCO run at the decks' tolerances and those with the VCO at the decks' charge tolerance, the load, restep and en_toggle decks run at trtol 14, which takes the load run at slow_cold to 5,091 s with the same figures, and the step bench and the 125 C load run, which CI cannot hold, have a one-minute budget and their rows on the open list with the figures of whole runs outside CI (design note, simulation). A clean-clone run of commit 6184044 then ended in SIGNOFF OPEN after 6,494 s (108 minutes), within CI's limit but with 12 minutes to spare (open list, ci_time).

Kit divider flop at looser tolerances
   reltol 2e-3 and chgtol 3e-15 C under the 100 ps cap stopped whole-circuit runs with "timestep too small" at vin, every stop on a clock edge of the VCO's divider, the kit's sg13g2_dfrbp_1, whose inner clock nodes swung by about 1.1 V within four time points; the kit's netlist has no wire load on them. Fix: the divider is the project's own transmission-gate flop with its junctions and an estimated wire load on every inner node (spice/vco.spice). It gives the kit flop's vco figures within 0.3 MHz, but at those looser tolerances it still stopped the load, step and ramp runs at tt on a divider clock edge, with the ring slow near its stop and the NAND before the divider near mid-rail. The decks keep reltol 1e-3 and chgtol 1e-15 C; sharper clock edges into the divider, from a Schmitt trigger on its input, are not built.

Benches
-------

switch_timing bench measured nothing
   ngspice does not evaluate an expression after td= in a meas, so every paired plate edge failed to measure. The window start is now computed with let first.

switch_timing paired a plate bounce with a switch edge
   With vout held at vin, the switch currents bounce the bottom plates by more than 10 % of vin, and the bench took the bounce of the plate at an output switch's turn-on for the plate edge of the next turn-off, which read -8.0 ns on the output switch and -9.9 ns on the charge switch at slow_cold (scratch run build/alt/t_new_sc). A plate edge is now found at half of vin first and traced back to 10 or 90 %, which gives 0.60 and 0.86 ns there, and the held 2.0 V case reads as before.

switch_timing stopped at its first step with vout at vin
   The second pass at tt started from the first pass's initial conditions, with vout and the wells at 2.0 V against a source at vin behind 10 ohm, and stopped with "timestep too small" at 69 fs (run build/timing_first_tt). The initial vout and well voltages now follow the held level.

Step overshoot counted the level before the step
   The step measurement took the overshoot over every cell period after the step, so a 0.1 mA output sitting above the 0.5 mA one counted as overshoot before the loop had reacted. The overshoot is now taken from the post-step minimum on, and a unit test with a higher level before the step holds it.

Duty measured with a drifting rate
   The vco bench's first duty formula took the period from edges spread over the run, so a rate that still drifted read 51.85 % where the duty was 49.86 %. Duty now comes from each period's own edges.

Ceiling points read fast after en
   The first vco bench with the new limit measured the sweep from 70 ns. At the ceiling the rate still ran 1 to 2 % fast then, by an amount that grew with vctrl, so the bench reported the rate rising between 0 V and 0.35 V at tt and slow_cold (runs build/vco1_tt and vco1_sc). The sweep now measures from 150 ns, and the ceiling and the rate at 0.35 V come from a run of their own that waits 200 ns at each.

Stop searched from a parked ring
   A stop point found by starting each trial with the ring parked still showed clk edges when the ring arrived running (9 edges at fast_hot). Every trial now starts with the ring running from vctrl = 0.5 V.

soft_start bench ran a VCO for half an hour
   The soft_start bench carried the VCO only to print when clk started, and the ring then ran at its ceiling for 5 us, so the bench took 1467 s at fast_hot and 2115 s at tt in the CI run on commit afbadb1. The VCO is out of the bench, which now takes 2 to 3 seconds at every corner, and the target, read from the copy held at 2.0 V, moved by 4 ns at tt and at fast_hot.

soft_start bench withheld its figures
   The bench repeated the limits of its two rows and quit with an error when the target was late, so the leakage row printed no figure either. It still fails on a run that ends early, on less than 0.1 uA into vfb at en, on a target that starts more than 0.2 V above vin, never falls short or is still 0.1 % short at the end. The two rows now judge the figures against their limits.

Parked VCO stopped the loop_dc operating point
   With the 1u/4u pair the loop_dc bench lost its DC transfer at slow_cold: the operating point at vfb = 1.0 V failed through gmin and source stepping and a transient start (run build/new/loop_dc-slow_cold). The parked fit VCO's source was left at the last point of the rate search, 0.5 V, and its floating control branch made the matrix singular; put back to its start value before the sweep, the same circuit runs (run build/new/loop_dc2-slow_cold). The comp bench met the same trouble with a running VCO on vctrl, whose operating point is the ring's balance point, and parks it instead: at tt the two read within 15 fF. A 1 MOhm rhigh and 0.8 pF filter on the gate of the OTA's boost, which kept the boost from answering vctrl through the mirror's delay, made the loop_dc operating point at slow_cold fail again from any start; with an ideal resistor, or without the capacitor, it converged. The filter was left out (the first run in build/final/loop_dc-slow_cold, since overwritten, and hand runs of its deck).

Truncated runs read as whole
   The whole-circuit decks write their waveform even when the transient stops early, and measure.py read the last 0.5 us of what was written. The load run at tt with the VCO repair stopped at 3.53 us and was refused only because its output still moved. measure.py now takes the run's stop time (--end) and refuses a table that ends before it, and a unit test holds this.

Interleave window too short at slow_cold
   The interleave bench ran nine cell periods after a 20 ns start, and at slow_cold pre_on fell only 82 ns after en, because the VCO takes some 80 ns to start there, so two plates had only two rising edges in the window and the bench failed (schematic, run build/s25/interleave-slow_cold). The run now holds twelve cell periods, and slow_cold gives 4.8 % (run build/s25/il2-slow_cold). The bench still sets its clock from a rate assumed for each supply (16, 40 and 8 MHz a cell), not from the 0.5 mA rate that the loop_dc bench derives from the measured flying capacitance (13 and 21 MHz a cell at tt and slow_cold), so its row runs above that rate at tt and slow_cold.

en_toggle reference taken while the output rose
   The en_toggle run took en low at 2 us, when the output at fast_hot was still at 1.92 V and rising, and the measurement took the 0.5 us before en fell as the level to return to; after en came back at 4 us the output had not reached its band when the run ended at 6 us (schematic, the first en_toggle run at fast_hot with the repaired VCO; its folder, build/s26/t/en_toggle-fast_hot, was reused for the run with the new timing). en now falls at 3.25 us, after the output has settled at fast_hot (1.992 V from 3 us on, run build/s25/s26-Zfh), returns at 4.25 us, and the run ends at 7.5 us. The measurement refuses a reference window in which the output moves by more than 2 mV/us, and a unit test holds this.

Loop DC bench singular
   A 1 uA source into the flying-capacitor sample left the DC sweep without a solution, so the loop_dc bench printed no offset. The capacitance is now measured with a voltage ramp.

Interleave target above the capped ceiling
   The interleave bench searched for the slow_cold 0.5 mA rate at 40 MHz a cell (160 MHz of clk), a figure from the first cut's load runs. With the ceiling capped at 154.6 MHz the secant search saw no change of rate between its first two points, stepped vctrl to -4.4 V and ran on until its budget ended (clean-clone CI run on commit 9089be8). The bench now takes 26 MHz a cell there, the need of one cell at slow_cold (design note, VCO).

Run lengths after the first clean-clone run
   In the clean-clone CI run on commit 9089be8 three whole-circuit figures were refused by their own drift checks: the load run at slow_cold still moved by 4.2 mV/us at 4.5 us, slow devices at 125 C by 2.06 mV/us at 6 us, and the 0.1 mA output before the step moved by -2.7, +5.4 and -5.6 mV/us at tt, slow_cold and fast_hot over the 1.5 us before a step at 4 us. The load run now lasts 6 us, 7 us for slow devices at 125 C, and the step comes at 4.5 us (design note, run lengths).
