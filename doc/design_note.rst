Geldub design note
==================

Geldub doubles the 1.2 V core supply into a regulated 2.0 V rail for up to 0.5 mA. Four Favrat cells, each a cross-coupled pair of flying capacitors, run 45 degrees apart, so eight packets reach vout in every cell period. The rate of the pump is the only thing the loop controls: a five-transistor OTA compares a tap of the rhigh divider with vref and sets the current of a starved ring VCO, and the phase generator turns the VCO into the eight phases. Every figure below is from the schematic (no block is drawn yet) and names the run or bench that made it. At tt and 0.5 mA the doubler regulates at 1.999 V with 8.0 mV of ripple and 70.3 % efficiency, and at fast_hot at 1.992 V with 16.8 mV and 67.1 % (load bench, clean-clone CI run on commit 059e709). At slow_cold the loop's slow tail is still open.

Power stage
-----------

Each cell has two 12 pF flying capacitors (two 6 pF cap_cmim units each, 63.2 um square, under the 5625 um2 of MIM.g). While a bottom plate is low, its top plate charges to vin through an sg13_hv NMOS. While the plate is high, the top plate sits near 2 vin and an sg13_hv PMOS passes its charge to vout. The output capacitor is twenty 6 pF units (120 pF).

Charge switch and gate boost
   The charge NMOS has its bulk at vss, so at slow_cold its threshold with 1.14 V of source-bulk bias is too high for a gate taken from the other top plate. Its gate (gn) rests at vin through a small cross-coupled clamp and is kicked by a vout-level swing through a 0.35 pF boost capacitor, to about vin + vout, while its plate charges. The switch is 12 um wide (190 ohm at slow_cold), and the top plate ends its charge phase 12 mV under vin at slow_cold and 50 MHz (switch_charge bench, charge_switch_settling row).

Output switch and its gate drive
   The output PMOS is 20 um wide (340 ohm at slow_cold). Its command is the undelayed phase AND the bottom plate sensed at the cap-driver output, so it turns on only after its plate has risen and off before it falls. The switch_timing bench runs the phase generator and one full cell at a 200 MHz clock and prints both edge margins: at least 0.78 ns on the output switch and 0.69 ns on the charge switch, at fast_hot (switch_timing rows, met at every corner). The level shifters and the bulk switch run from the well node, which carries a 0.7 pF reservoir, more than ten times the switch gate and its shifter. The well follows the top plate while the switch conducts and vout while it is off, switched by the gate shifter itself.

Cap drivers
   The plate drivers are tapered inverter chains on vin. The last stage is only sized to be small beside the switch that it works against (60 ohm NMOS, 100 ohm PMOS at slow and hot), so the plate settles inside its phase without spending power on fast edges. The cap_driver bench gives 0.69 to 1.08 pJ a cycle beyond C vin^2.

Precharge
   A 160 um sg13_hv PMOS connects vin to vout while en is low and for four rising clk edges after it rises (the done flop of the phase generator), so vout is within 0.3 V of vin before the first packet. Its well is switched to the higher of vin and vout and held to vout by a weak device while off (precharge bench: 109 ohm at tt, 177 ohm at slow_cold).

Loop
----

Divider
   An rhigh string of about 2 MOhm with sixteen taps and a binary tree of transmission gates gives vfb = 0.4 vout at code 8 and 0.5 % of the output a code. The gates only see tap voltages near 0.8 V. Segments are 2 um wide, which holds every code step between 0.48 and 0.52 % under mismatch (divider bench). The strings above and below the taps are one folded rhigh device each (17 and 11 bends), so the divider holds 19 rhigh devices where it had 47, and every time step of a whole-circuit run evaluates 28 fewer. The code-8 ratio moved from 0.39997 to 0.39996.

OTA and compensation
   A five-transistor OTA with a long NMOS pair (2u/16u, gm about 10 uS at 1.5 uA a side) drives vctrl. Compensation is an rhigh resistor of about 78 kOhm in series with 3.75 pF to vss. The loop works with vctrl high, 0.8 to 1.1 V at tt and fast_hot, because the VCO's rate falls as vctrl rises and light loads need low rates. The mirror load is wide and short (20u/2.5u, gm/Id about 20), so its saturation voltage is 0.12 to 0.15 V and the output branch stays saturated with 0.21 V across it at fast_hot and 0.1 mA. With the old 3u/4u load the gain collapsed there: vfb - vref at the 0.1 mA rate was 13.1, 11.5 and 21.4 mV at tt, slow_cold and fast_hot, and is now 9.0, 8.6 and 7.2 mV; at the 0.5 mA rate it is 0.1, -2.1 and -2.5 mV (loop_dc bench, schematic, runs build/ota5/base_loop_dc_CORNER and final_loop_dc_CORNER). What is left at 0.1 mA is mostly the 50 to 78 nA that the VCO's vctrl clamp draws at that point, which costs I/gm of 6 to 7 mV whatever the OTA's gain (design failures). The mirror pole fell from about 30 MHz to 13 MHz (ota_ac bench), still far above the loop's crossover near 0.7 MHz.

VCO
   A three-stage current-starved ring, whose current a PMOS referenced to vdd sets, runs at twice the clk rate, and a kit toggle flop (sg13g2_dfrbp_1, reset by en) divides it, so clk has 50 % duty whatever the rise and fall delays of the starved stages, and kit-cell edges through sg13g2_buf_2. The control current passes a 200 kOhm rppd degeneration resistor and a 32 um control PMOS in weak inversion. Every starve mirror is built from 0.3/0.5 um fingers with its ratio set by finger count, so the NMOS and PMOS stage currents track into weak inversion and the ring swings rail to rail down to its stop. A keeper, switched by ring2, holds ring1 up while ring2 is low, so the ring parks where the stage current meets the keeper, and the NAND to the toggle flop takes ring2, which the keeper drives rail to rail. A thick-oxide NMOS on nbias, just above its threshold, offsets the control current at fast_hot only, so the stop stays under the clamp there while the rate still falls softly to the stop at tt and slow_cold. A PMOS follower clamps vctrl above the stop, so a light load parks the VCO without winding the OTA far past it.

   The ceiling limits the control current itself. An NMOS (XCEIL) sits between the control PMOS and the diode of the starve mirror, with its gate on a replica stack of one XCEIL finger over one diode finger. Below the ceiling it is in triode and passes the control current. At the ceiling it saturates at twice the replica current and the control PMOS drops into triode, so the rate stays on its gain slope to within a few percent of the ceiling. The first cut limited the current with a PMOS in series with the degeneration resistor, which bends the curve over about nUT/R of current, so its ceiling was a soft shoulder that the OTA never reached at tt. The replica current is a Vgs/R current (a moderate-inversion NMOS over 680 um of rppd, 1.0 uA at tt) less a copy of the bias current (0.61 uA at tt). The ring needs the most current per MHz at slow_cold, where the bias current is smallest, so the difference rises where it is needed. A thick-oxide NMOS beside XCEIL, whose gate sees nbias less nstarve, adds current at fast_hot only, where the ring is slow too. The degeneration resistor grew from 182 to 200 kOhm to take over the drop of the old limiting PMOS, so the curve below the ceiling, the stop and the clamp margins are where they were. The references draw about 1.7 uA more than before, and the block has 85 transistors and two MIM capacitors, one for the stability of the Vgs/R loop and one that holds the replica gate when en rises (design failures, VCO limit reference rang and ring stalled at fast_hot).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ceiling before
        - Ceiling now
        - Gain at the 0.1, 0.3 and 0.5 mA rates (vctrl)
        - Clamp above stop
      * - tt
        - 424 MHz
        - 153 MHz
        - 488, 488, 488 MHz/V (0.90, 0.85, 0.81 V)
        - 0.100 V
      * - slow_cold
        - 292 MHz
        - 150 MHz
        - 237, 434, 427 MHz/V (0.75, 0.65, 0.55 V)
        - 0.055 V
      * - ss, 1.14 V, 125 C
        - 265 MHz
        - 149 MHz
        - 421, 551, 525 MHz/V (0.80, 0.72, 0.63 V)
        - 0.178 V
      * - fast_hot
        - 209 MHz
        - 147 MHz
        - 322, 130, 241 MHz/V (1.11, 1.01, 0.96 V)
        - 0.104 V

   The rates are four times the cell rates that one switch cell needs at 0.1, 0.3 and 0.5 mA against a held 2.0 V output (56 MHz of clk at 0.5 mA at tt, 104 at slow_cold, 112 at ss, 1.14 V and 125 C, and 31 at fast_hot). Each gain is the slope of the sweep segment that holds the rate, so at tt all three come from the segment between 0.80 and 0.90 V. The bend into the ceiling is sharp. At ss, 1.14 V and 125 C, for example, the rate reads 129 MHz at 0.60 V, where the segment below still has 525 MHz/V, and 147 MHz at 0.55 V, so 1.2 times the 0.5 mA rate (134 MHz) lies on the slope. The figures are from the vco bench on the schematic (runs build/vco5_tt, vco5_sc, vco5_sh and vco5_fh, the third at slow_cold with temp = 125, 8 to 11 CPU minutes each, and build/base_vco_CORNER for the ceilings before). At the 0.5 mA rate vctrl sits at 0.82 V at tt and 0.61 V at slow_cold, and vfb - vref at the 0.1 mA rate is 9.0, 8.3 and 7.3 mV at tt, slow_cold and fast_hot (loop_dc bench, schematic, runs build/loopdc4_CORNER). MCNOTE

Soft start
   The soft start acts on the target, not on the VCO. A long PMOS (0.25/10 um) feeds current from vdd into the divider tap, its gate on a 0.29 pF ramp that is held at vss while en is low and charged by a 0.15/20 um PMOS once en rises. At en the 0.57 to 0.84 uA through the upper string puts the target near vin, so the loop starts with the output already where it wants it. As the ramp rises at about 0.85 V/us the current falls with the square of the PMOS overdrive, so the target rises steeply at first and flattens towards its end. The ramp rate hardly moves over corners, because the long charger loses as much to mobility when hot as it gains from its lower threshold. Once the ramp passes vdd less a threshold the source is off, and its leakage moves the output by under 0.1 mV even at fast_hot. The tap's capacitance (the feedforward capacitor and the gates on vfb) holds the last of the lift for 0.25 to 0.42 us, so the target reaches 1 % of its final value 1.57 us after en at tt, 1.77 us at slow_cold and 1.55 us at fast_hot (soft_start bench, schematic, clean-clone CI run on commit 059e709), later than the 1.5 us of the project's row. A faster end of the target is no cure at no load, where the pump slews the output at about 0.8 V/us even near the VCO's stop and the output overshoots by what the target gains while the loop catches up (design failures). The loop regulates the output along the rising target at every load, which is what the no-load start-up needs: there the old floor under vctrl let the output run to 2.32 V.

Divider feedforward
   The tap sees about 0.3 pF of OTA gate and selector junctions behind half a megohm, which delayed vfb by 140 ns at 1 MHz. A 0.2 pF cap_cmim from vout to vfb matches the resistive ratio, so the tap follows vout to a few MHz (11 ns of delay at 1 MHz, run build/lead/ff). It removes a pole near the loop's crossover and lets the loop see a start-up overshoot while it is still forming.

Phase generator
   The two 2-bit Johnson counters are a ring of four kit latches on one buffered clock (clk_b). The two latch types open on opposite clk edges, so each latch is the master of the next: rise0 and rise1 move on the rising clk edge and fall0 and fall1 on the falling one, and with the VCO's 50 % clk the eight plate edges sit half a clk period apart. Every latch, the done flop and the plate release hang on kit-cell outputs, so no clock pin sees a slow analog edge. After en rises, one flop (done) counts four rising clk edges with pre_on still high, and the plates start half a clk period after pre_on falls. When en falls, pre_on and go turn every command off at once and the plates drop three delay cells later, with en_late. Each slice has a three-cell delay for the bottom-plate non-overlap and the two gated output-switch commands. The block holds 428 transistors, against 684 in the first cut's two flop counters and five-flop precharge count.

   On the phase_gen bench (64 MHz clk from the VCO's output cell, runs build/phase/pg_final_CORNER) the eight plate edges are within 0.64 degrees of even spacing at tt, 1.09 at slow_cold and 0.38 at fast_hot, and the commands go off at least 0.94 ns before the first plate drops after en falls. With two delay cells a slice the non-overlap margins fell under 0.8 ns at fast_hot, so every slice keeps three. The switch_timing bench gives 0.53 to 0.66 ns on the output switch's turn-off edge and 0.43 to 0.65 ns on the charge switch's, over the three corners (runs build/phase/st_a_CORNER).

Simulation
----------

Whole-circuit runs take one time step for about 840 PSP and r3_cmc devices, and nearly all of a run's CPU time is device evaluation, so the cost goes with the devices evaluated at every step times the time points. Every run starts with all nodes at 0 V, ramps the supplies in 20 ns and holds en low for 0.5 us (benches/fixture.sp). The runs named below are folders under build/ of the working tree (build/lead where no other folder is given), run by hand with signoff's corner headers; they are not committed.

Convergence
   Runs used to stop with "timestep too small" at a clk edge, more often the looser the tolerance. The cause is a kit flip-flop whose clock edge a long step reaches. A sg13g2_dfrbp_1 toggle alone, clocked through two kit inverters from a sine, stops within 2.1 us under a 1 ns step cap with gear or trapezoidal integration and with chgtol from 1e-14 to 1e-16 C, under 200 ps with two of five settings, and runs through under 100 ps and 50 ps with all of them (runs build/s26/ff/run_*); the VCO alone stops the same way, and runs through with its divider flop replaced by an inverter (runs build/s26/vv/run_*). A clock from a pulse source hides the fault, because its edges are breakpoints. The earlier cure, chgtol = 1e-16 C, worked by keeping every step short near a femtofarad node's edge. The whole-circuit decks now cap the step at 100 ps with chgtol 1e-15 C; the block benches keep the project's 1e-16 C. The VCO alone ran 10 us at each corner, at its 0.1 and 0.5 mA control voltages, with no stop at chgtol 1e-15 or 1e-14 under the 100 ps cap (runs build/s26/vl/run_*), but in the whole circuit ngspice's default of 1e-14 C stopped a step run at tt at 4.63 us and a ramp run at slow_cold at 11.19 us, 1 us after en (runs build/s26/k/step-tt and ramp-slow_cold), where 1e-15 C ran the same ramp through (run build/s26/t/ramp-slow_cold, to 13.5 us).

Speed
   Measured with ngspice's rusage on the load deck at 0.5 mA, one thread, with up to eight runs sharing the machine's cores. CPU minutes a pumping microsecond are the run's CPU time over 4 us:

   .. list-table::
      :header-rows: 1

      * - Run
        - Circuit and options
        - Points a pumping microsecond (accepted)
        - CPU minutes a pumping microsecond
      * - first cut (issue figure, commit dacb90c)
        - 1,108 transistors, 47 rhigh segments in the divider; reltol 1e-4
        - about 29,000
        - about 19
      * - pA05
        - phase generator of 430 transistors, folded divider, old VCO and soft start; reltol 1e-4, 0.5 ns cap
        - about 26,000
        - 9.1 (1,206 s for 3.5 us, 57,112 accepted and 24,854 rejected points, 307,718 iterations)
      * - LC3
        - final blocks (818 transistors); reltol 1e-3, chgtol 1e-16, 0.2 ns cap
        - about 41,000
        - 14.2 (2,656 s for 4 us, 125,533 accepted and 54,951 rejected points, 611,800 iterations)
      * - build/s25/V3
        - repaired VCO (814 transistors); reltol 1e-3, chgtol 1e-16, 50 ps cap
        - about 45,000
        - 16.4 (3,944 s for 4.5 us, 194,903 accepted and 64,960 rejected points, 850,058 iterations)
      * - build/s25/s26-Ztt
        - as V3; chgtol 1e-15, 100 ps cap: the decks' settings
        - 
        - 9.5 (2,290 s for 4.5 us, 104,812 accepted and 36,153 rejected points, 515,534 iterations)
      * - build/s25/s26-Ktt
        - as V3; chgtol 1e-14 (ngspice's default), 100 ps cap
        - 
        - 5.4 (1,307 s for 4.5 us, 62,162 accepted and 14,730 rejected points, 314,947 iterations)

   The decks' settings cost 9.5 CPU minutes a pumping microsecond at tt (run s26-Ztt), 1.7 times less than before, and miss the target of 7. Only ngspice's default charge tolerance met it (5.4 minutes, run s26-Ktt), and it stopped two whole-circuit runs (convergence, above). With chgtol 1e-15 the schematic figures agree with the CI run on commit 059e709 (gear, chgtol 1e-16, 50 ps): at tt the output to the last digit (1.999 V), ripple 7.97 against 7.98 mV, efficiency 70.28 against 70.33 % and reverse charge 0.155 against 0.160 %; at fast_hot (run s26-Zfh, 1,481 CPU s against 2,909 s) the output within 0.01 mV, ripple 16.82 against 16.83 mV, efficiency 67.10 against 67.15 % and reverse charge 1.744 against 1.747 %. At slow_cold a pumping microsecond costs about 12 minutes in the ramp run (run build/s26/t/ramp-slow_cold, 3,149 s for 13.5 us, 10 of them before en), and slow devices at 125 C about 11 (run build/s25/s26-Zsc125, 3,915 s for 6 us). In the clean-clone CI run on commit 525e96e `make test` took 4,539 s on 8 cores, against the 60 minutes aimed at: the whole-circuit runs took 4,524 s (ramp at slow_cold), 3,550 s (ramp at tt), 2,744 s (load at slow devices and 125 C), 2,580 s (ramp at fast_hot), 2,352 s (en_toggle at fast_hot), 2,287 s (load at tt), 1,487 s (load at fast_hot) and 514 s (idle at tt), and the load run at slow_cold was ended by its 60-minute budget (design failures, start-up into a constant 0.5 mA at slow_cold).

   The time points were taken apart on a pump slice: the phase generator, drivers, switch cells and capacitors of the top level clocked at the 0.5 mA rate from a source through a kit buffer, with no VCO and no loop, run at tt (runs build/s26/px, to 1.2 us, and e0 to g3, to 0.5 us). It needs about as many points as the whole circuit (about 47,000 a pumping microsecond at chgtol 1e-16 and a 50 ps cap, run px, against about 50,000 in the whole circuit, run build/s25/V3), so the VCO adds few points of its own. In the whole circuit every packet starts a burst of about 265 points over 2.5 ns, from the clk edge through the latches, the three delay cells, the drivers, the level shifters and the plates, at a median step of about 10 ps, and between bursts the step sits on its cap (run V3). Over the slice's last 80 ns, the charge tolerance took 31 % of the points away (1e-15 against 1e-16 C at 50 ps), the trapezoidal method 29 % and a longer cap 21 % (1 ns against 50 ps), and the three together 71 %; with gear, a 100 ps cap and chgtol 1e-14 the slice ran in 120 s against 249 s. The phase generator's rework and the folded divider had already halved the cost of the first cut (run pA05). Bypass of unchanged devices makes no difference to OSDI devices (runs b0 and b1), and a looser truncation-error factor stopped the load run at tt (trtol 14 and 30, runs E1 and E2). The trapezoidal method is not used: it rings on the output switches' currents and read 10.3 % reverse charge where gear reads 1.75 % (design failures). reltol 2e-3 saved 18 % of the slice's CPU time, but under a 0.2 ns cap it stopped whole-circuit runs; the decks stay at 1e-3.

Run lengths
   en is released at 0.5 us instead of 1.5 us, and the soft start brings the output to its target about 1.5 us later. The loop's slow tail then sets the lengths (design failures, slow tail after the start-up). At tt the output still moves by 2.75 mV/us 3 us after en (run LC3), above the 2 mV/us the load measurement accepts; at slow devices and 125 C it moves by 9.6 mV/us at 4.5 us and 3.4 mV/us at 6 us (run build/s25/s26-Zsc125). The load run lasts 4.5 us and measures its last 0.5 us, since 6 us would not settle the 125 C crossing either, and the ramp run, whose output at slow_cold was still rising at 13.5 us (1.977 V, CI run on commit 059e709), lasts 15 us. The step run needs 6 us after the step for its ringing window and final value, so it lasts 8 us. The restep run removes the load at 2 us and brings it back at 3.4 us. The en_toggle run takes en low at 3.25 us, once the output has settled at fast_hot (1.992 V from 3 us, run build/s25/s26-Zfh), for 1 us, in which the precharge pulls the output down to vin, and runs 3.25 us after en returns. CI runs the load, idle, ramp and en_toggle benches at every corner that their rows name, each within the budget in signoff/geldub.toml. The step and restep benches are in signoff/heavy.toml for `make heavy`: at slow_cold the step run would take about 85 CPU minutes (an estimate from the ramp run's cost of a pumping microsecond there; no step run has reached its end with the repaired VCO), and with both CI would pass its limit. At no load the output peaks at 2.018 V (+0.9 %) and the pump then runs in bursts with the VCO parked between them (run IC3, 4 us, 400 CPU s). The wall time of the whole CI run is in the README.
